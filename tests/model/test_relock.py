import unittest

from model import parameters as parameter_file
from model import relock

from common import quiet

RELEASE = 19
PUMP_ON = 20
RING_PERIOD = 1 / 3.5e9


class ExitRunTest(unittest.TestCase):
    def setUp(self):
        self.p = parameter_file.validate(quiet())
        self.p["comparator"]["offset_v"] = [0.0]

    def test_controls_follow_the_exit_sequence(self):
        rows = {cycle: controls for cycle, controls, _ in
                relock.exit_cycles(self.p, 14, 3, 512, 0, 1, 0.3, cycles=PUMP_ON + 2)}
        self.assertEqual(min(rows), -relock.ASLEEP_CYCLES)
        self.assertEqual(rows[0]["sleep"], 1)
        self.assertEqual(rows[1]["sleep"], 0)
        self.assertEqual((rows[RELEASE - 1]["hold"], rows[RELEASE - 1]["div_rst"]), (1, 1))
        self.assertEqual((rows[RELEASE]["hold"], rows[RELEASE]["div_rst"], rows[RELEASE]["pfd_en"]), (0, 0, 0))
        self.assertEqual(rows[PUMP_ON]["pfd_en"], 1)

    def test_first_fb_edge_lands_three_ring_edges_after_the_release(self):
        delays = self.p["delays"]
        earliest = delays["ref_to_dac_s"] + delays["divider_release_s"] + 2 * RING_PERIOD + delays["divider_s"]
        firsts = []
        for step in range(8):
            errors = relock.relock_run(self.p, 14, 3, 512, 0, 1, step / 8, cycles=PUMP_ON + 1)
            self.assertEqual(len(errors), PUMP_ON + 1)
            self.assertTrue(all(error is None for error in errors[:RELEASE]))
            # with the ring on frequency, the first pumped edge sees the same error as the release cycle
            self.assertAlmostEqual(errors[PUMP_ON], errors[RELEASE], delta=1e-15)
            self.assertGreaterEqual(errors[RELEASE], earliest)
            self.assertLessEqual(errors[RELEASE], earliest + RING_PERIOD)
            firsts.append(errors[RELEASE])
        self.assertGreater(max(firsts) - min(firsts), 0.7 * RING_PERIOD)

    def test_vf_starts_where_hold_keeps_it(self):
        p = parameter_file.validate(quiet())
        p["pump"]["vf_leak_a"] = -1e-9
        expected = parameter_file.vdac(p, 512) - 1e-9 * p["hold"]["r_ohm"]
        self.assertAlmostEqual(relock.held_vf(p, 512), expected, delta=1e-15)

    def test_relock_is_repeatable_and_settles(self):
        one = relock.relock_run(self.p, 14, 3, 512, 0, 1, 0.3)
        two = relock.relock_run(self.p, 14, 3, 512, 0, 1, 0.3)
        self.assertEqual(one, two)
        time = relock.relock_time_s(self.p, one)
        self.assertIsNotNone(time)
        self.assertGreater(time, PUMP_ON * self.p["tref_s"])


class TimeTest(unittest.TestCase):
    def test_needs_a_settled_tail(self):
        p = {"tref_s": 4e-9}
        errors = [None] * 5 + [50e-12] * 10 + [2e-12] * relock.TAIL_CYCLES
        self.assertAlmostEqual(relock.relock_time_s(p, errors), 15 * 4e-9, delta=1e-15)
        errors = [None] * 5 + [50e-12] * 10 + [2e-12] * (relock.TAIL_CYCLES - 1)
        self.assertIsNone(relock.relock_time_s(p, errors))
        self.assertIsNone(relock.relock_time_s(p, [50e-12] * 200))

    def worst_of(self, runs, phases=2):
        """worst_relock over two seeds and two phases, with relock_run replaced by the given runs."""
        p = {"tref_s": 4e-9, "comparator": {"offset_v": [0.0, 0.0]}}
        original = relock.relock_run
        relock.relock_run = lambda parameters, N, band, code, icp, seed, phase, gear, cycles: runs[(seed, phase)]
        try:
            return relock.worst_relock(p, 14, 3, 512, 0, phases=phases)
        finally:
            relock.relock_run = original

    def test_worst_picks_the_longest_in_either_order(self):
        short = [None] * 20 + [2e-12] * 200
        long = [None] * 20 + [50e-12] * 30 + [2e-12] * 170
        runs = {(1, 0.0): short, (1, 0.5): long, (2, 0.0): short, (2, 0.5): short}
        self.assertEqual(self.worst_of(runs), (cycles_s(50), 1, 0.5))
        runs = {(1, 0.0): short, (1, 0.5): short, (2, 0.0): long, (2, 0.5): short}
        self.assertEqual(self.worst_of(runs), (cycles_s(50), 2, 0.0))

    def test_an_unsettled_run_is_the_worst(self):
        short = [None] * 20 + [2e-12] * 200
        never = [None] * 20 + [50e-12] * 200
        runs = {(1, 0.0): never, (1, 0.5): short, (2, 0.0): short, (2, 0.5): short}
        self.assertEqual(self.worst_of(runs), (None, 1, 0.0))
        runs = {(1, 0.0): short, (1, 0.5): short, (2, 0.0): short, (2, 0.5): never}
        self.assertEqual(self.worst_of(runs), (None, 2, 0.5))


def cycles_s(cycles):
    return cycles * 4e-9

if __name__ == "__main__":
    unittest.main()
