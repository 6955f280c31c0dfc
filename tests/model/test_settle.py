import math
import tempfile
import unittest
from pathlib import Path

from model import parameters as parameter_file
from model import settle
from model.loop import LoopConstants

from common import CASES, case, model_trace, quiet, trace_text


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


def straight(frequency=3.5e9):
    """The quiet file with band 3 on one straight line, as the trace's start frequency and gain give it."""
    p = quiet(frequency=frequency)
    p["ring"]["bands"][3]["f_code1023_hz"] = frequency + 0.35e9 * 511 / 512
    return parameter_file.validate(p)


class TraceTest(unittest.TestCase):
    def test_reads_the_case(self):
        trace = settle.read_trace(CASES / "model_trace_good.txt")
        self.assertEqual(trace["n"], 14)
        self.assertEqual(trace["start_code"], 512)
        self.assertEqual(trace["gear"], 0)
        self.assertEqual(trace["start_vf_minus_vdac_v"], 0.0004)
        self.assertEqual(trace["k_hz_per_lsb"], 720000.0)
        self.assertEqual(trace["phase_error_ps"][:3], [40.0, 39.5, 37.25])
        self.assertEqual(trace["code"], [512, 512, 513, 514, 515, 516, 516, 517])

    def test_broken_traces_fail(self):
        for name in ("model_trace_no_header.txt", "model_trace_garbled.txt", "model_trace_short.txt",
                     "model_trace_first_code.txt", "model_trace_one_column.txt", "model_trace_absent.txt"):
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    settle.read_trace(CASES / name)

    def test_broken_headers_fail(self):
        good = (CASES / "model_trace_good.txt").read_text(encoding="utf-8")
        changes = (("band = 3", "band = 3\nband = 3"), ("icp = 1", "icp = 1.5"), ("gear = 0", "gear = 9"),
                   ("n = 14", "n = 14\nvf = 0.3"), ("f_start_hz = 3500100000", "f_start_hz = -1"),
                   ("40.0 512", "40.0 512 7"), ("17.9 517", "17.9 517\nk_hz_per_lsb = 1"),
                   ("21.8 516", "21.8 1024"))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.txt"
            for old, new in changes:
                with self.subTest(change=new):
                    self.assertIn(old, good)
                    path.write_text(good.replace(old, new), encoding="utf-8")
                    with self.assertRaises(ValueError):
                        settle.read_trace(path)

    def read(self, folder, header, errors, codes):
        path = Path(folder) / "trace.txt"
        path.write_text(trace_text(header, errors, codes), encoding="utf-8")
        return settle.read_trace(path)

    def test_step_error_against_itself_and_a_shifted_copy(self):
        p = straight()
        header, errors, codes = model_trace(p, 14, 3, 512, 1, 40.0, 60)
        with tempfile.TemporaryDirectory() as folder:
            found = settle.compare_trace(p, self.read(folder, header, errors, codes))
            self.assertAlmostEqual(found.step_error_pct, 0.0, delta=1e-3)
            self.assertEqual(found.step_code_error_lsb, 0)
            errors[20] += 4.0
            errors[30] -= 2.0
            codes[25] += 3
            codes[40] -= 1
            found = settle.compare_trace(p, self.read(folder, header, errors, codes))
        self.assertAlmostEqual(found.step_error_pct, 10.0, delta=1e-3)
        self.assertEqual(found.step_error_cycle, 20)
        self.assertEqual(found.step_code_error_lsb, 3)
        self.assertEqual(found.step_code_error_cycle, 25)

    def test_start_takes_vf_minus_vdac(self):
        # 1 mV of vf above vdac is 4 to 5 LSB, which the model must start from to follow the run
        p = straight()
        header, errors, codes = model_trace(p, 14, 3, 512, 1, 40.0, 60, vf_offset_v=1e-3)
        with tempfile.TemporaryDirectory() as folder:
            matched = settle.compare_trace(p, self.read(folder, header, errors, codes))
            header["start_vf_minus_vdac_v"] = 0.0
            unmatched = settle.compare_trace(p, self.read(folder, header, errors, codes))
        self.assertAlmostEqual(matched.step_error_pct, 0.0, delta=1e-3)
        self.assertEqual(matched.step_code_error_lsb, 0)
        self.assertGreater(unmatched.step_code_error_lsb, 2)

    def test_comparison_text(self):
        p = straight()
        header, errors, codes = model_trace(p, 14, 3, 512, 1, 40.0, 12)
        with tempfile.TemporaryDirectory() as folder:
            trace = self.read(folder, header, errors, codes)
        found = settle.compare_trace(p, trace)
        lines = settle.comparison_text(trace, found, "x").splitlines()
        self.assertEqual(len(lines), 2 + 12)
        self.assertEqual(lines[2].split(), ["0", "40.0000", "512", "40.0000", "512"])


class FittedBandTest(unittest.TestCase):
    def test_start_frequency_and_gain_replace_the_band(self):
        p = straight()
        # the transistor deck runs its ring 0.2 % slower than the band table says
        slow = straight(frequency=3.5e9 * 0.998)
        header, errors, codes = model_trace(slow, 14, 3, 520, 1, 40.0, 60)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.txt"
            path.write_text(trace_text(header, errors, codes), encoding="utf-8")
            fitted = settle.compare_trace(p, settle.read_trace(path))
            header["f_start_hz"] = parameter_file.ring_frequency(p, 3, 520)
            path.write_text(trace_text(header, errors, codes), encoding="utf-8")
            unfitted = settle.compare_trace(p, settle.read_trace(path))
        self.assertAlmostEqual(fitted.step_error_pct, 0.0, delta=1e-3)
        self.assertGreater(unfitted.step_error_pct, 50.0)


class SmallStepTest(unittest.TestCase):
    # A loop reduced by hand: no integral path (C1 huge), the proportional kick
    # gone within the cycle (R C2 tiny, ts = 0) and no share of delay, so
    # L = g z^-2 / (1 - z^-1) and a step s gives e[k] = e[k-1] - g e[k-2],
    # e[0] = e[1] = s.
    def reduced(self, g):
        return LoopConstants(Icp=g, R=1e-3, C1=1e12, C2=1.0, K=1.0, N=1, ts=0.0, tref=1.0, delay=0.0)

    def test_critically_damped_loop(self):
        # g = 1/4 puts both poles at 1/2: e[k] = s (1 + k) / 2^k, which falls below
        # 20 % (1 ps of 5) from cycle 5 (6/32) and below 10 % from cycle 7 (8/128).
        errors, figures = settle.linear_step(self.reduced(0.25), 5.0, 60)
        for cycle in range(12):
            self.assertAlmostEqual(errors[cycle], 5.0 * (1 + cycle) / 2 ** cycle, delta=1e-9)
        self.assertAlmostEqual(figures["overshoot_pct"], 0.0, delta=1e-7)
        self.assertEqual((figures["settle_cycles_10pct"], figures["settle_cycles_1ps"]), (7, 5))

    def test_underdamped_loop(self):
        # g = 1/2: 5, 5, 2.5, 0, -1.25, -1.25, -0.625, 0, 0.3125, 0.3125, 0.15625, 0, ... ps,
        # so 25 % of overshoot, within 1 ps from cycle 6 and within 0.5 ps from cycle 7.
        errors, figures = settle.linear_step(self.reduced(0.5), 5.0, 60)
        expected = [5, 5, 2.5, 0, -1.25, -1.25, -0.625, 0, 0.3125, 0.3125, 0.15625, 0]
        for cycle, value in enumerate(expected):
            self.assertAlmostEqual(errors[cycle], value, delta=1e-9)
        self.assertAlmostEqual(figures["overshoot_pct"], 25.0, delta=1e-7)
        self.assertEqual((figures["settle_cycles_10pct"], figures["settle_cycles_1ps"]), (7, 6))

    def test_negative_step_and_figures_of_a_list(self):
        self.assertAlmostEqual(settle.overshoot_pct([-4.0, -1.0, 0.6, 0.2], -4.0), 15.0, delta=1e-12)
        self.assertEqual(settle.overshoot_pct([4.0, 1.0, 0.5], 4.0), 0.0)
        tail = [0.1] * settle.SETTLE_WINDOW
        figures = settle.step_figures([5.0, 2.0, -0.9, 0.6, 0.3, -0.2] + tail, 5.0)
        self.assertEqual((figures["settle_cycles_10pct"], figures["settle_cycles_1ps"]), (4, 2))
        self.assertIsNone(settle.step_figures([5.0, 2.0] + tail + [1.5], 5.0)["settle_cycles_1ps"])
        # within the limit for fewer cycles than the window at the end is not settled
        figures = settle.step_figures([5.0, 2.0, -0.9] + tail[1:], 5.0)
        self.assertEqual((figures["settle_cycles_10pct"], figures["settle_cycles_1ps"]), (None, 2))

    def test_unstable_loop_fails(self):
        # g = 1 puts both poles on the unit circle, so the error rings for ever
        with self.assertRaises(ValueError):
            settle.linear_step(self.reduced(1.0), 5.0, 200)

    def test_plan_step_is_linear_in_its_size(self):
        p = parameter_file.validate(case())
        _, five = settle.plan_small_step(p, (14, 3, 1), 5.0)
        _, two = settle.plan_small_step(p, (14, 3, 1), -2.0)
        self.assertEqual(set(five), {"linear", "model"})
        five, two = five["linear"], two["linear"]
        self.assertAlmostEqual(five["overshoot_pct"], two["overshoot_pct"], delta=1e-9)
        self.assertEqual(five["settle_cycles_10pct"], two["settle_cycles_10pct"])
        self.assertGreater(five["overshoot_pct"], 1.0)

    def test_steps_outside_the_linear_range_fail(self):
        p = parameter_file.validate(case())
        for step in (0.0, 10.5, -20.0):
            with self.subTest(step=step):
                with self.assertRaises(ValueError):
                    settle.plan_small_step(p, (14, 3, 1), step)

    def test_trace_against_itself(self):
        p = straight()
        header, errors, codes = model_trace(p, 14, 3, 512, 1, 5.0, 120)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.txt"
            path.write_text(trace_text(header, errors, codes), encoding="utf-8")
            results = settle.trace_small_step(p, settle.read_trace(path))
        self.assertEqual(set(results), {"linear", "transistor", "model"})
        self.assertAlmostEqual(results["model"]["overshoot_pct"], results["transistor"]["overshoot_pct"], delta=1e-6)
        for name in ("settle_cycles_10pct", "settle_cycles_1ps"):
            self.assertEqual(results["model"][name], results["transistor"][name])
        # the tracker's dither keeps the model's own run over 1 ps, where the linear loop settles
        self.assertIsNone(results["model"]["settle_cycles_1ps"])
        self.assertIsNotNone(results["linear"]["settle_cycles_1ps"])


if __name__ == "__main__":
    unittest.main()
