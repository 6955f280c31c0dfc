import unittest

from model import parameters as parameter_file
from model import relock

from common import quiet


class SequenceTest(unittest.TestCase):
    def test_exit_order(self):
        asleep = relock.standby_controls(-1, 500, 3, 0, 1)
        self.assertEqual((asleep["sleep"], asleep["hold"], asleep["div_rst"], asleep["pfd_en"]), (1, 1, 1, 0))
        waking = relock.standby_controls(0, 500, 3, 0, 1)
        self.assertEqual((waking["sleep"], waking["hold"], waking["div_rst"], waking["az_en"]), (0, 1, 1, 1))
        released = relock.standby_controls(relock.RELEASE_CYCLE, 500, 3, 0, 1)
        self.assertEqual((released["div_rst"], released["hold"], released["pfd_en"]), (0, 1, 0))
        pumping = relock.standby_controls(relock.PUMP_CYCLE, 500, 3, 0, 1)
        self.assertEqual((pumping["hold"], pumping["pfd_en"]), (0, 1))


class RestartTest(unittest.TestCase):
    def setUp(self):
        self.p = parameter_file.validate(quiet())
        self.p["comparator"]["offset_v"] = [0.0]

    def test_first_fb_edge_lands_within_one_ring_period(self):
        delays = self.p["delays"]
        start = delays["ref_to_dac_s"] + delays["divider_s"]
        firsts = []
        for step in range(8):
            errors = relock.relock_run(self.p, 14, 3, 512, 0, 1, step / 8, cycles=relock.RELEASE_CYCLE + 2)
            self.assertTrue(all(error is None for error in errors[:relock.RELEASE_CYCLE]))
            first = errors[relock.RELEASE_CYCLE]
            self.assertGreaterEqual(first, start)
            self.assertLessEqual(first, start + 1 / 3.5e9)
            firsts.append(first)
        self.assertGreater(max(firsts) - min(firsts), 0.7 / 3.5e9)

    def test_relock_is_repeatable_and_settles(self):
        one = relock.relock_run(self.p, 14, 3, 512, 0, 1, 0.3)
        two = relock.relock_run(self.p, 14, 3, 512, 0, 1, 0.3)
        self.assertEqual(one, two)
        self.assertIsNotNone(relock.relock_time_s(self.p, one))


class TimeTest(unittest.TestCase):
    def test_needs_a_settled_tail(self):
        p = {"tref_s": 4e-9}
        errors = [None] * 5 + [50e-12] * 10 + [2e-12] * relock.TAIL_CYCLES
        self.assertAlmostEqual(relock.relock_time_s(p, errors), 15 * 4e-9, delta=1e-15)
        errors = [None] * 5 + [50e-12] * 10 + [2e-12] * (relock.TAIL_CYCLES - 1)
        self.assertIsNone(relock.relock_time_s(p, errors))
        self.assertIsNone(relock.relock_time_s(p, [50e-12] * 200))


if __name__ == "__main__":
    unittest.main()
