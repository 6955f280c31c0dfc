import unittest

from model import standby
from model.standby import AutoZero, StandbyExit

SLEEP_FALLS = 1
AUTO_ZERO = 2
RELEASE = 19
PUMP_ON = 20
FIRST_COUNT = 21


def run_exit(cycles, q1=lambda cycle: cycle % 2, power_down=False, **options):
    """Controls after each rising edge, with the write ending standby taken on edge 0."""
    logic = StandbyExit(600, power_down=power_down, **options)
    rows = []
    for cycle in range(-3, cycles):
        logic.rising(standby=cycle <= 0 and not power_down, power_down=cycle <= 0 and power_down,
                     q1=q1(cycle - 1))
        row = logic.controls(band=3, icp=0, sel=1, trim=16)
        row.update(cycle=cycle, gear=logic.counter.gear, state=logic.state)
        rows.append(row)
        logic.falling()
    return {row["cycle"]: row for row in rows}


def first(rows, condition):
    return min(cycle for cycle, row in rows.items() if cycle >= 0 and condition(row))


class ExitTimingTest(unittest.TestCase):
    def setUp(self):
        self.rows = run_exit(400)

    def test_asleep_until_the_edge_after_the_write(self):
        for cycle in (-3, 0):
            row = self.rows[cycle]
            self.assertEqual((row["sleep"], row["hold"], row["div_rst"], row["pfd_en"], row["az_en"]),
                             (1, 1, 1, 0, 0))
        self.assertEqual(first(self.rows, lambda row: row["sleep"] == 0), SLEEP_FALLS)
        self.assertEqual(first(self.rows, lambda row: row["az_en"] == 1), AUTO_ZERO)

    def test_release_hold_and_pump_order(self):
        # WAKE sees its timer reach 16 on edge 18, and ALIGN acts on the next one.
        self.assertEqual(first(self.rows, lambda row: row["div_rst"] == 0), RELEASE)
        self.assertEqual(first(self.rows, lambda row: row["hold"] == 0), RELEASE)
        self.assertEqual(first(self.rows, lambda row: row["pfd_en"] == 1), PUMP_ON)
        for cycle in range(SLEEP_FALLS, RELEASE):
            row = self.rows[cycle]
            self.assertEqual((row["hold"], row["div_rst"], row["pfd_en"]), (1, 1, 0))
        zeroed = [cycle for cycle in range(SLEEP_FALLS, RELEASE) if self.rows[cycle]["az_en"]]
        self.assertGreaterEqual(len(zeroed), standby.AZ_PHASES)

    def test_gears_load_on_release_and_count_from_the_second_edge_after_the_pump(self):
        self.assertEqual(self.rows[RELEASE - 1]["gear"], 0)
        self.assertEqual(self.rows[RELEASE]["gear"], standby.START_GEAR)
        for cycle in range(-3, FIRST_COUNT):
            self.assertEqual(self.rows[cycle]["code"], 600)
        # q1 of cycle 20 is 0, so the first step is 32 down
        self.assertEqual(self.rows[FIRST_COUNT]["code"], 568)
        steps = [abs(self.rows[cycle + 1]["code"] - self.rows[cycle]["code"])
                 for cycle in range(RELEASE, FIRST_COUNT + 6 * 32 + 3)]
        expected = [0] + [32] * 32 + [16] * 32 + [8] * 32 + [4] * 32 + [2] * 32 + [1] * 36
        self.assertEqual(steps, expected)

    def test_counter_follows_q1_with_the_right_sign(self):
        rows = run_exit(FIRST_COUNT + 4, q1=lambda cycle: 1)
        self.assertEqual([rows[cycle]["code"] for cycle in range(FIRST_COUNT - 1, FIRST_COUNT + 3)],
                         [600, 632, 664, 696])

    def test_start_gear_register(self):
        rows = run_exit(FIRST_COUNT + 2, start_gear=0)
        self.assertEqual(rows[RELEASE]["gear"], 0)
        self.assertEqual(rows[FIRST_COUNT]["code"], 599)

    def test_wake_cycles_move_the_release(self):
        rows = run_exit(40, wake_cycles=10)
        self.assertEqual(first(rows, lambda row: row["hold"] == 0), RELEASE - 6)

    def test_power_down_exit_settles_vf_before_the_gears(self):
        rows = run_exit(80, power_down=True, settle_cycles=16)
        self.assertEqual(rows[0]["pd"], 1)
        self.assertEqual(rows[SLEEP_FALLS]["pd"], 0)
        opened = first(rows, lambda row: row["hold"] == 0)
        self.assertEqual(opened, RELEASE + 16 + 1)
        self.assertEqual(rows[RELEASE]["code"], 600)
        self.assertEqual(rows[opened]["gear"], standby.START_GEAR)
        self.assertEqual(first(rows, lambda row: row["pfd_en"] == 1), opened + 1)

    def test_one_cycle_power_down_still_settles_vf(self):
        logic = StandbyExit(600)
        states = []
        for cycle in range(-3, 60):
            logic.rising(standby=cycle <= 0, power_down=cycle == -3, q1=0)
            states.append(logic.state)
            logic.falling()
        self.assertIn(standby.SETTLE, states)
        self.assertEqual(logic.counter.code, 600)


class AutoZeroTest(unittest.TestCase):
    def test_ready_after_two_phases(self):
        schedule = AutoZero(0, 0)
        readiness = []
        for _ in range(4):
            schedule.rising(awake=True)
            readiness.append(schedule.ready)
        self.assertEqual(readiness, [False, False, True, True])
        schedule.rising(awake=False)
        self.assertEqual(schedule.az_en, 0)
        self.assertTrue(schedule.ready)
        schedule.rising(awake=True)
        self.assertFalse(schedule.ready)


if __name__ == "__main__":
    unittest.main()
