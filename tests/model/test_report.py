import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from model import parameters as parameter_file
from model import pump_table
from model import settle
from model.__main__ import main

from common import CASES, case_path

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


class WholeReportTest(unittest.TestCase):
    def test_prints_every_figure_and_agrees_with_its_own_trace(self):
        p = parameter_file.load(case_path("typical"))
        band, code = 3, 320
        icp = pump_table.setting_for(pump_table.read(), 14, band)
        errors, _ = settle.step_response(p, 14, band, code, icp, start_error=40e-12, cycles=60)
        with tempfile.TemporaryDirectory() as folder:
            trace = Path(folder) / "trace.txt"
            lines = ["# the model's own response", "start_error_ps = 40", f"start_code = {code}",
                     f"band = {band}", "n = 14"] + [f"{value * 1e12:.9f}" for value in errors]
            trace.write_text("\n".join(lines) + "\n", encoding="utf-8")
            status, out, err = run(["report", "--parameters", str(case_path("typical")), "--trace", str(trace)])
        self.assertEqual(status, 0, err)
        figures = {}
        for line in out.splitlines():
            if line.startswith("#"):
                continue
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        for name in REQUIRED:
            self.assertIn(name, figures)
        self.assertAlmostEqual(figures["step_error_pct"], 0.0, delta=0.01)
        self.assertGreater(figures["bandwidth_mhz"], 0.5)


if __name__ == "__main__":
    unittest.main()
