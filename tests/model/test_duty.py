import unittest

from model import duty
from model import parameters as parameter_file

from common import quiet


class TrimSearchTest(unittest.TestCase):
    def table(self, start, step):
        p = quiet()
        p["duty"]["duty_pct_by_trim"] = [start + step * trim for trim in range(32)]
        p["duty"]["detector_zero_pct"] = 50.0
        p["duty"]["comparator2_offset_v"] = 0.0
        p["comparator"]["noise_v_rms"] = 0.0
        return parameter_file.validate(p)

    def test_search_lands_below_the_crossing(self):
        # 45 + 0.4 trim crosses 50 % at 12.5: 16 is high, 8 and 12 low, 14 and 13 high
        p = self.table(45.0, 0.4)
        trim, cycles = duty.trim_search(p, 1)
        self.assertEqual(trim, 12)
        self.assertEqual(cycles, 5 * duty.settle_cycles(p))

    def test_search_follows_the_crossing(self):
        p = self.table(40.0, 0.4)
        self.assertEqual(duty.trim_search(p, 1)[0], 24)

    def test_a_falling_table_ends_at_a_rail(self):
        p = self.table(55.0, -0.4)
        self.assertEqual(duty.trim_search(p, 1)[0], 31)

    def test_comparator_offset_shifts_the_result(self):
        p = self.table(45.0, 0.4)
        p["duty"]["comparator2_offset_v"] = 2.9 * p["duty"]["detector_v_per_pct"]
        self.assertEqual(duty.trim_search(p, 1)[0], 5)

    def test_best_trim_in_both_orders(self):
        p = self.table(45.0, 0.4)
        self.assertEqual(duty.best_trim(p, 1), 12)
        p = self.table(55.0, -0.4)
        self.assertEqual(duty.best_trim(p, 1), 12)


if __name__ == "__main__":
    unittest.main()
