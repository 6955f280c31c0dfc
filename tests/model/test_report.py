import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from model import parameters as parameter_file
from model import pump_table
from model import report
from model import settle
from model.__main__ import main

from common import CASES, case_path, model_trace, trace_text

REQUIRED = ["bandwidth_mhz", "phase_margin_deg", "random_jitter_ps", "relock_us", "step_error_pct",
            "rj_ring_ps", "rj_dac_ps", "rj_pump_ps", "rj_reference_ps", "rj_comparator_ps",
            "settle_ns_p100ps", "settle_geared_ns_m6lsb", "duty_pct", "pretrim_error_pct", "cpu_s"]


def run(arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = main(arguments)
    return status, out.getvalue(), err.getvalue()


class FailureTest(unittest.TestCase):
    def test_missing_parameter_file(self):
        status, _, err = run(["report", "--parameters", str(CASES / "model_parameters_absent.json")])
        self.assertEqual(status, 1)
        self.assertIn("model_parameters_absent.json", err)

    def test_garbled_parameter_file(self):
        status, out, _ = run(["report", "--parameters", str(CASES / "model_parameters_garbled.json")])
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_garbled_trace(self):
        status, _, _ = run(["report", "--parameters", str(case_path("typical")),
                            "--trace", str(CASES / "model_trace_garbled.txt")])
        self.assertEqual(status, 1)

    def test_garbled_pump_table(self):
        status, _, _ = run(["report", "--parameters", str(case_path("typical")),
                            "--pump-table", str(CASES / "model_pump_table_garbled.svh")])
        self.assertEqual(status, 1)


def figures_of(out):
    figures = {}
    for line in out.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


class WholeReportTest(unittest.TestCase):
    def test_prints_every_figure_and_agrees_with_its_own_trace(self):
        p = parameter_file.load(case_path("typical"))
        band, code = 3, 320
        icp = pump_table.setting_for(pump_table.read(), 14, band)
        # the typical band 3 is not one straight line, so the run stays below code 512 as the fit does
        header, errors, codes = model_trace(p, 14, band, code, icp, 40.0, 60)
        self.assertLess(max(codes), 512)
        with tempfile.TemporaryDirectory() as folder:
            trace = Path(folder) / "trace.txt"
            trace.write_text(trace_text(header, errors, codes, "the model's own response"), encoding="utf-8")
            comparison = Path(folder) / "comparison.txt"
            status, out, err = run(["report", "--parameters", str(case_path("typical")), "--trace", str(trace),
                                    "--comparison", str(comparison)])
            self.assertEqual(status, 0, err)
            rows = [line.split() for line in comparison.read_text(encoding="utf-8").splitlines()
                    if not line.startswith("#")]
        figures = figures_of(out)
        for name in REQUIRED:
            self.assertIn(name, figures)
        self.assertAlmostEqual(figures["step_error_pct"], 0.0, delta=0.01)
        self.assertEqual(figures["step_code_error_lsb"], 0)
        self.assertGreater(figures["bandwidth_mhz"], 0.5)
        self.assertEqual(len(rows), 60)
        self.assertEqual([int(rows[5][2]), int(rows[5][4])], [codes[5], codes[5]])

    def test_comparison_needs_a_trace(self):
        status, _, err = run(["report", "--parameters", str(case_path("typical")), "--comparison", "x.txt"])
        self.assertEqual(status, 1)
        self.assertIn("--trace", err)


class SmallStepCommandTest(unittest.TestCase):
    def test_plan_step(self):
        status, out, err = run(["smallstep", "--parameters", str(case_path("typical"))])
        self.assertEqual(status, 0, err)
        figures = figures_of(out)
        names = ["smallstep_ps", "overshoot_pct", "settle_cycles_10pct", "settle_cycles_1ps", "model_overshoot_pct",
                 "model_settle_cycles_10pct", "model_settled_10pct", "model_settle_cycles_1ps", "model_settled_1ps"]
        self.assertEqual(list(figures), names)
        self.assertEqual(figures["smallstep_ps"], 5.0)
        self.assertGreater(figures["settle_cycles_10pct"], figures["settle_cycles_1ps"])
        status, other, err = run(["smallstep", "--parameters", str(case_path("typical")), "--step-ps", "2.5"])
        self.assertEqual(status, 0, err)
        self.assertEqual(figures_of(other)["overshoot_pct"], figures["overshoot_pct"])

    def test_trace_step(self):
        p = parameter_file.load(case_path("typical"))
        N, band, icp = report.LOOP_PLAN["typical"]
        code = int(round(parameter_file.code_for_frequency(p, band, N / p["tref_s"])))
        header, errors, codes = model_trace(p, N, band, code, icp, 5.0, 100)
        with tempfile.TemporaryDirectory() as folder:
            trace = Path(folder) / "trace.txt"
            trace.write_text(trace_text(header, errors, codes), encoding="utf-8")
            status, out, err = run(["smallstep", "--parameters", str(case_path("typical")), "--trace", str(trace)])
            self.assertEqual(status, 0, err)
            both_status, both_out, both_err = run(["smallstep", "--parameters", str(case_path("typical")), "--trace", str(trace),
                                     "--step-ps", "5"])
        figures = figures_of(out)
        names = ["smallstep_ps", "overshoot_pct", "settle_cycles_10pct", "settle_cycles_1ps"]
        for prefix in ("transistor_", "model_"):
            names += [f"{prefix}overshoot_pct", f"{prefix}settle_cycles_10pct", f"{prefix}settled_10pct",
                      f"{prefix}settle_cycles_1ps", f"{prefix}settled_1ps"]
        self.assertEqual(list(figures), names)
        for name in ("overshoot_pct", "settle_cycles_10pct", "settled_10pct", "settle_cycles_1ps", "settled_1ps"):
            self.assertEqual(figures[f"transistor_{name}"], figures[f"model_{name}"])
        self.assertEqual((both_status, both_out), (1, ""))
        self.assertIn("exclude", both_err)

    def test_large_step_fails(self):
        status, out, err = run(["smallstep", "--parameters", str(case_path("typical")), "--step-ps", "40"])
        self.assertEqual((status, out), (1, ""))
        self.assertIn("linear", err)


if __name__ == "__main__":
    unittest.main()
