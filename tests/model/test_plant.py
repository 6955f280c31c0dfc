import unittest

from model import parameters as parameter_file
from model.plant import Plant

from common import controls, quiet

TREF = 4e-9


def charge(plant):
    network = plant.filter
    return network.C1 * network.v1 + network.C2 * network.vf


class PhaseTest(unittest.TestCase):
    def test_fast_ring_pulls_fb_early(self):
        p = quiet()
        for code, sign in ((600, -1), (400, 1)):
            plant = Plant(p, noise=False, vf=0.3, phase_error=0.0)
            f = parameter_file.ring_frequency(p, 3, code)
            errors = [plant.cycle(controls(code=code))["phase_error_s"] for _ in range(4)]
            step = 14 / f - TREF
            self.assertEqual(sign, 1 if step > 0 else -1)
            for before, after in zip(errors, errors[1:]):
                self.assertAlmostEqual(after - before, step, delta=1e-16)

    def test_start_error_is_reported_on_either_side(self):
        for error in (30e-12, -30e-12):
            plant = Plant(quiet(), noise=False, vf=0.3, phase_error=error)
            outcome = plant.cycle(controls())
            self.assertAlmostEqual(outcome["phase_error_s"], error, delta=1e-16)
            self.assertEqual(len(outcome["fb_edges_s"]), 1)


class PumpTest(unittest.TestCase):
    def setUp(self):
        self.p = quiet()
        self.p["pump"]["up_dn_mismatch"] = 0.1
        Icp = self.p["pump"]["icp_a"][1]
        self.up, self.dn = Icp * 1.05, Icp * 0.95
        self.reset = self.p["pfd"]["reset_s"]

    def test_late_fb_pumps_up_for_the_error_and_the_reset(self):
        plant = Plant(self.p, noise=False, vf=0.3, phase_error=30e-12)
        before = charge(plant)
        plant.cycle(controls(pfd_en=1))
        expected = self.up * (30e-12 + self.reset) - self.dn * self.reset
        self.assertAlmostEqual(charge(plant) - before, expected, delta=abs(expected) * 1e-9)

    def test_early_fb_pumps_down_for_the_error_and_the_reset(self):
        plant = Plant(self.p, noise=False, vf=0.3, phase_error=-30e-12)
        before = charge(plant)
        plant.cycle(controls(pfd_en=1))
        # the next early fb edge, 30 ps before the cycle ends, sets DN again
        expected = self.up * self.reset - self.dn * (30e-12 + self.reset) - self.dn * 30e-12
        self.assertAlmostEqual(charge(plant) - before, expected, delta=abs(expected) * 1e-9)

    def test_disabled_pfd_pumps_nothing(self):
        plant = Plant(self.p, noise=False, vf=0.3, phase_error=30e-12)
        before = charge(plant)
        plant.cycle(controls(pfd_en=0))
        self.assertAlmostEqual(charge(plant), before, delta=1e-24)


class ComparatorTest(unittest.TestCase):
    def decide(self, difference, offset=0.0, noise=False):
        p = quiet()
        vdac = parameter_file.vdac(p, 512)
        plant = Plant(p, noise=noise, vf=vdac + difference)
        plant.offset = offset
        return plant.cycle(controls())["q1"]

    def test_decision_follows_vf_minus_vdac(self):
        self.assertEqual(self.decide(1e-3), 1)
        self.assertEqual(self.decide(-1e-3), 0)

    def test_offset_adds_to_the_input(self):
        self.assertEqual(self.decide(-1e-3, offset=2e-3), 1)
        self.assertEqual(self.decide(1e-3, offset=-2e-3), 0)

    def test_noise_is_seeded(self):
        p = quiet()
        vdac = parameter_file.vdac(p, 512)

        def sequence(seed):
            plant = Plant(p, seed=seed, noise=True, vf=vdac)
            plant.offset = 0.0
            return [plant.cycle(controls())["q1"] for _ in range(64)]

        self.assertEqual(sequence(1), sequence(1))
        self.assertNotEqual(sequence(1), sequence(2))
        self.assertTrue(16 < sum(sequence(1)) < 48)

    def test_asleep_holds_its_decision(self):
        p = quiet()
        vdac = parameter_file.vdac(p, 512)
        plant = Plant(p, noise=False, vf=vdac + 5e-3)
        plant.offset = 0.0
        self.assertEqual(plant.cycle(controls())["q1"], 1)
        plant.filter.vf = plant.filter.v1 = vdac - 5e-3
        outcome = plant.cycle(controls(sleep=1))
        self.assertEqual(outcome["q1"], 1)
        self.assertEqual(outcome["ring_hz"], 0.0)


class DividerTest(unittest.TestCase):
    def test_reset_holds_fb_and_release_restarts_it(self):
        p = quiet()
        plant = Plant(p, noise=False, vf=0.3)
        for _ in range(3):
            outcome = plant.cycle(controls(div_rst=1))
            self.assertEqual(outcome["fb_edges_s"], [])
            self.assertIsNone(outcome["phase_error_s"])
        outcome = plant.cycle(controls())
        edge = outcome["fb_edges_s"][0]
        start = p["delays"]["ref_to_dac_s"] + p["delays"]["divider_s"]
        self.assertGreaterEqual(edge, start)
        self.assertLessEqual(edge, start + 1 / 3.5e9)
        following = plant.cycle(controls())["fb_edges_s"][0]
        self.assertAlmostEqual(following + TREF - edge, 14 / 3.5e9, delta=1e-15)

    def test_sleep_stops_the_ring_and_fb(self):
        plant = Plant(quiet(), noise=False, vf=0.3)
        plant.cycle(controls())
        outcome = plant.cycle(controls(sleep=1))
        outcome = plant.cycle(controls(sleep=1))
        self.assertEqual(outcome["fb_edges_s"], [])
        self.assertIsNone(outcome["phase_error_s"])
        self.assertIsNone(outcome["duty_pct"])


class HoldTest(unittest.TestCase):
    def test_hold_pulls_vf_to_vdac(self):
        p = quiet()
        vdac = parameter_file.vdac(p, 512)
        plant = Plant(p, noise=False, vf=vdac - 20e-3)
        for _ in range(3000):
            outcome = plant.cycle(controls(hold=1, sleep=1))
        self.assertAlmostEqual(outcome["vf_v"], vdac, delta=1e-5)

    def test_power_down_drains_vdac(self):
        plant = Plant(quiet(), noise=False, vf=0.3)
        outcome = plant.cycle(controls(pd=1, sleep=1, hold=1))
        self.assertEqual(outcome["vdac_v"], 0.0)
        self.assertLess(outcome["vf_v"], 0.3)


class DutyTest(unittest.TestCase):
    def test_comparator_two_reads_the_duty_side(self):
        p = quiet()
        for trim, expected in ((28, 1), (4, 0)):
            plant = Plant(p, noise=False, vf=0.3)
            for _ in range(40):
                outcome = plant.cycle(controls(trim=trim))
            self.assertEqual(outcome["q2"], expected)
            self.assertEqual(outcome["duty_pct"], p["duty"]["duty_pct_by_trim"][trim])


class ControlsTest(unittest.TestCase):
    def test_missing_and_out_of_range_controls_fail(self):
        plant = Plant(quiet(), noise=False, vf=0.3)
        values = controls()
        del values["trim"]
        with self.assertRaises(ValueError):
            plant.cycle(values)
        with self.assertRaises(ValueError):
            plant.cycle(controls(code=1024))
        with self.assertRaises(ValueError):
            plant.cycle(controls(sel=3))

    def test_unknown_seed_fails(self):
        p = quiet()
        with self.assertRaises(ValueError):
            Plant(p, seed=len(p["comparator"]["offset_v"]) + 1)


if __name__ == "__main__":
    unittest.main()
