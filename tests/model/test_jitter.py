import math
import unittest

import numpy as np

from model import jitter
from model import parameters as parameter_file
from model.loop import LoopConstants

from common import quiet


class IntegrationTest(unittest.TestCase):
    def test_one_over_f_squared(self):
        f = jitter.frequency_grid()
        value = jitter.integrate_psd(f, 3.0 / f ** 2)
        expected = 3.0 * (1 / 1e4 - 1 / 1e8)
        self.assertAlmostEqual(value, expected, delta=expected * 1e-4)

    def test_band_limits(self):
        f = np.linspace(1e3, 1e9, 10001)
        self.assertAlmostEqual(jitter.integrate_psd(f, np.full_like(f, 2.0), 1e6, 3e6), 4e6, delta=1)

    def test_refuses_a_band_outside_the_grid(self):
        f = np.linspace(1e5, 1e7, 11)
        with self.assertRaises(ValueError):
            jitter.integrate_psd(f, np.ones_like(f))

    def test_welch_keeps_the_variance_of_white_noise(self):
        rng = np.random.default_rng(5)
        sigma = 3e-12
        errors = sigma * rng.standard_normal(2 ** 15)
        f, psd = jitter.phase_spectrum(errors, 4e-9)
        total = jitter.integrate_psd(f, psd, f[0], f[-1])
        self.assertAlmostEqual(total, sigma ** 2, delta=0.05 * sigma ** 2)


class ShareTest(unittest.TestCase):
    def setUp(self):
        self.p = parameter_file.validate(quiet())
        self.p["noise"]["ring_phase"] = [{"f_hz": 4e9, "white_rad2_hz": 6000.0, "flicker_rad2_hz2": 0.0}]
        self.p["noise"]["dac_frequency"] = {"white_hz2_per_hz": 500.0, "flicker_hz2": 0.0}

    def test_ring_without_a_loop_is_its_free_running_jitter(self):
        # a pump current this small leaves the error transfer at one over the band
        lc = LoopConstants(Icp=1e-18, R=5.4e3, C1=36e-12, C2=0.37e-12, K=2.9e9, N=16, ts=2e-9,
                           tref=4e-9, delay=2.5e-9)
        shares = jitter.analytic_shares(self.p, lc)
        phase = 6000.0 * (1 / 1e4 - 1 / 1e8)
        self.assertAlmostEqual(shares["ring"], math.sqrt(phase) / (2 * math.pi * 4e9), delta=1e-15)
        phase = 500.0 * (1 / 1e4 - 1 / 1e8)
        self.assertAlmostEqual(shares["dac"], math.sqrt(phase) / (2 * math.pi * 4e9), delta=1e-15)

    def test_reference_spectrum_holds_its_variance(self):
        self.p["noise"]["reference_jitter_s"] = 1e-12
        f = np.linspace(1.0, 125e6, 1001)
        total = jitter.integrate_psd(f, jitter.reference_psd(self.p, f), 1.0, 125e6)
        self.assertAlmostEqual(total, 1e-24, delta=1e-27)

    def test_pump_spectrum_follows_the_on_time(self):
        self.p["noise"]["pump_current"] = {"white_a2_per_hz": 1e-23, "flicker_a2": 0.0}
        value = jitter.pump_psd(self.p, np.array([1e6]), 25e-6)[0]
        share = self.p["pfd"]["reset_s"] / self.p["tref_s"]
        self.assertAlmostEqual(value, 2 * 1e-23 * share * (4e-9 / 25e-6) ** 2, delta=value * 1e-12)

    def test_comparator_share_grows_with_its_noise(self):
        shares = []
        for noise in (0.0, 0.23e-3, 0.46e-3):
            self.p["comparator"]["noise_v_rms"] = noise
            shares.append(jitter.comparator_share(self.p, 14, 3, 512, 1, cycles=2 ** 14 + 2 ** 13))
        self.assertAlmostEqual(shares[0], 0.0, delta=1e-18)
        self.assertGreater(shares[1], 0.5e-12)
        self.assertGreater(shares[2], shares[1])


if __name__ == "__main__":
    unittest.main()
