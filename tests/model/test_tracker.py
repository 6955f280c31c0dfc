import unittest

from model.tracker import Tracker


class TrackerTest(unittest.TestCase):
    def test_ten_ones_raise_the_code_by_ten(self):
        tracker = Tracker(600, 0)
        for _ in range(10):
            tracker.step(1)
        self.assertEqual(tracker.code, 610)

    def test_steps_down_on_zero(self):
        tracker = Tracker(600, 0)
        for _ in range(3):
            tracker.step(0)
        self.assertEqual(tracker.code, 597)

    def test_saturates_at_both_rails(self):
        tracker = Tracker(1020, 2)
        tracker.step(1)
        self.assertEqual(tracker.code, 1023)
        tracker = Tracker(2, 2)
        tracker.step(0)
        self.assertEqual(tracker.code, 0)

    def test_gear_sequence(self):
        tracker = Tracker(512, 5)
        sizes = []
        for _ in range(6 * 32 + 4):
            before = tracker.code
            tracker.step(1 if len(sizes) % 2 == 0 else 0)
            sizes.append(abs(tracker.code - before))
        expected = [32] * 32 + [16] * 32 + [8] * 32 + [4] * 32 + [2] * 32 + [1] * 36
        self.assertEqual(sizes, expected)

    def test_rejects_a_code_out_of_range(self):
        with self.assertRaises(ValueError):
            Tracker(1024, 0)


if __name__ == "__main__":
    unittest.main()
