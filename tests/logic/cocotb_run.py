import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent


def read_misses(path):
    misses = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path} line {number}: a case name and a reason of three words or more")
        misses[words[0]] = " ".join(words[1:])
    return misses


def read_results(path):
    """Outcome of every case in cocotb's results file: None for a pass, else the message."""
    outcomes = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is None and case.find("skipped") is not None:
            outcomes[name] = "skipped"
        elif problem is None:
            outcomes[name] = None
        else:
            outcomes[name] = problem.get("message") or "failed"
    return outcomes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True, help="build folder")
    parser.add_argument("--include", required=True, help="folder of the flat pump table")
    parser.add_argument("--cases", default="", help="comma-separated case names, all when empty")
    arguments = parser.parse_args()

    build = Path(arguments.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ.setdefault("COCOTB_LOG_LEVEL", "WARNING")
    os.environ.setdefault("GPI_LOG_LEVEL", "WARNING")
    misses = read_misses(HERE / "misses")

    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "cosim_wrapper.sv")
    runner = get_runner("icarus")
    runner.build(sources=sources, includes=[ROOT / "rtl", Path(arguments.include).resolve()],
                 hdl_toplevel="giga_retain_logic", build_dir=build, timescale=("1ps", "1ps"),
                 always=True)
    results = runner.test(test_module="test_logic", hdl_toplevel="giga_retain_logic",
                          build_dir=build, test_dir=build, timescale=("1ps", "1ps"),
                          testcase=arguments.cases or None)
    outcomes = read_results(results)
    if not outcomes:
        print("logic bench: no case ran", file=sys.stderr)
        return 1

    failures = 0
    listed = 0
    for name, problem in outcomes.items():
        if problem is None and name in misses:
            print(f"case {name}: passes but is a listed miss, take it off tests/logic/misses")
            failures += 1
        elif problem is None:
            print(f"case {name}: pass")
        elif name in misses:
            print(f"case {name}: listed miss ({misses[name]}): {problem}")
            listed += 1
        else:
            print(f"case {name}: FAIL: {problem}")
            failures += 1
    if not arguments.cases:
        for name in misses:
            if name not in outcomes:
                print(f"listed miss {name} is not a case of the bench")
                failures += 1
    print(f"cases = {len(outcomes)}")
    print(f"case_failures = {failures}")
    print(f"listed_misses = {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
