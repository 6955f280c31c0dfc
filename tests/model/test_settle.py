import math
import tempfile
import unittest
from pathlib import Path

from model import parameters as parameter_file
from model import settle

from common import CASES, quiet


class SettleCycleTest(unittest.TestCase):
    def test_first_cycle_of_the_settled_tail(self):
        errors = [40e-12, 12e-12, -11e-12, 9e-12, -3e-12, 1e-12]
        self.assertEqual(settle.settle_cycle(errors), 3)
        self.assertEqual(settle.settle_cycle(list(reversed(errors))), None)
        self.assertEqual(settle.settle_cycle([1e-12, 2e-12]), 0)

    def test_a_lost_fb_is_not_settled(self):
        self.assertEqual(settle.settle_cycle([1e-12, None, 2e-12]), 2)
        self.assertIsNone(settle.settle_cycle([1e-12, None]))


class StepTest(unittest.TestCase):
    def test_step_settles_with_the_right_sign(self):
        p = parameter_file.validate(quiet())
        for start in (40e-12, -40e-12):
            errors, codes = settle.step_response(p, 14, 3, 512, 1, start_error=start, cycles=300)
            self.assertAlmostEqual(errors[0], start, delta=1e-15)
            # fb late counts the code up, so the ring speeds up and the error falls
            self.assertEqual(math.copysign(1, codes[3] - codes[0]), math.copysign(1, start))
            self.assertLess(abs(errors[6]), abs(start))
            self.assertIsNotNone(settle.settle_time_s(p, errors))


class TraceTest(unittest.TestCase):
    def test_reads_the_case(self):
        trace = settle.read_trace(CASES / "model_trace_good.txt")
        self.assertEqual(trace["n"], 14)
        self.assertEqual(trace["start_code"], 512)
        self.assertEqual(trace["phase_error_ps"][:3], [40.0, 39.5, 37.25])

    def test_broken_traces_fail(self):
        for name in ("model_trace_no_header.txt", "model_trace_garbled.txt", "model_trace_short.txt",
                     "model_trace_absent.txt"):
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    settle.read_trace(CASES / name)

    def write(self, folder, errors, start=40.0):
        lines = ["# made by the test from the model itself", f"start_error_ps = {start}",
                 "start_code = 512", "band = 3", "n = 14", "icp = 1"]
        lines += [f"{value:.6f}" for value in errors]
        path = Path(folder) / "trace.txt"
        path.write_text("\n".join(lines) + "\n", encoding="utf-8")
        return path

    def test_step_error_against_itself_and_a_shifted_copy(self):
        p = parameter_file.validate(quiet())
        model, _ = settle.step_response(p, 14, 3, 512, 1, start_error=40e-12, cycles=60)
        errors = [value * 1e12 for value in model]
        with tempfile.TemporaryDirectory() as folder:
            trace = settle.read_trace(self.write(folder, errors))
            self.assertAlmostEqual(settle.compare_trace(p, trace, 1)[0], 0.0, delta=1e-3)
            shifted = list(errors)
            shifted[20] += 4.0
            shifted[30] -= 2.0
            trace = settle.read_trace(self.write(folder, shifted))
            self.assertAlmostEqual(settle.compare_trace(p, trace, 1)[0], 10.0, delta=1e-3)


class FittedBandTest(unittest.TestCase):
    def test_open_loop_fit_replaces_the_band(self):
        p = parameter_file.validate(quiet())
        # the transistor deck runs its ring 0.2 % slower than the band table says
        slow = parameter_file.validate(quiet(frequency=3.5e9 * 0.998))
        model, _ = settle.step_response(slow, 14, 3, 520, 1, start_error=40e-12, cycles=60)
        errors = [value * 1e12 for value in model]
        f_start = parameter_file.ring_frequency(slow, 3, 520)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.txt"
            lines = ["start_error_ps = 40", "start_code = 520", "band = 3", "n = 14", "icp = 1"]
            path.write_text("\n".join(lines + [f"{value:.6f}" for value in errors]) + "\n", encoding="utf-8")
            unfitted = settle.compare_trace(p, settle.read_trace(path), 1)[0]
            path.write_text("\n".join(lines + [f"f_start_hz = {f_start!r}"] + [f"{value:.6f}" for value in errors])
                            + "\n", encoding="utf-8")
            fitted = settle.compare_trace(p, settle.read_trace(path), 1)[0]
        self.assertGreater(unfitted, 50.0)
        self.assertAlmostEqual(fitted, 0.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
