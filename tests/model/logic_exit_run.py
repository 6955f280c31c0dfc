import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LOGIC_TESTS = ROOT / "tests" / "logic"


def outcomes(path):
    """None for a case that passed, else its message."""
    results = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is None and case.find("skipped") is not None:
            results[case.get("name")] = "skipped"
        elif problem is None:
            results[case.get("name")] = None
        else:
            results[case.get("name")] = problem.get("message") or "failed"
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True, help="build folder")
    parser.add_argument("--include", required=True, help="folder of the flat pump table")
    arguments = parser.parse_args()

    include = Path(arguments.include).resolve()
    if not (include / "pump_table_flat.svh").is_file():
        print(f"model exit check: {include / 'pump_table_flat.svh'} is missing", file=sys.stderr)
        return 1
    build = Path(arguments.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    for path in (str(HERE), str(LOGIC_TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ.setdefault("COCOTB_LOG_LEVEL", "WARNING")
    os.environ.setdefault("GPI_LOG_LEVEL", "WARNING")

    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "cosim_wrapper.sv")
    runner = get_runner("icarus")
    runner.build(sources=sources, includes=[ROOT / "rtl", include], hdl_toplevel="giga_retain_logic",
                 build_dir=build, timescale=("1ps", "1ps"), always=True)
    results = outcomes(runner.test(test_module="logic_exit", hdl_toplevel="giga_retain_logic",
                                   build_dir=build, test_dir=build, timescale=("1ps", "1ps")))
    if not results:
        print("model exit check: no case ran", file=sys.stderr)
        return 1

    failures = 0
    for name, problem in results.items():
        if problem is None:
            print(f"case {name}: pass")
        else:
            print(f"case {name}: FAIL: {problem}")
            failures += 1
    print(f"exit_check_cases = {len(results)}")
    print(f"exit_check_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
