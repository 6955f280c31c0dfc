import math
import unittest

import numpy as np

from model import loop
from model.loop import LoopConstants

TREF = 4e-9


def integrator(k):
    return lambda z: k / (z - 1.0)


class MarginTest(unittest.TestCase):
    """A sampled integrator k/(z - 1) has its margins in closed form."""

    def test_integrator_crossover_and_margin(self):
        for k in (0.05, 0.2):
            fc, margin = loop.phase_margin_deg(integrator(k), TREF)
            theta = 2 * math.asin(k / 2)
            self.assertAlmostEqual(fc, theta / (2 * math.pi * TREF), delta=fc * 1e-6)
            self.assertAlmostEqual(margin, 90.0 - math.degrees(theta / 2), delta=1e-3)

    def test_integrator_bandwidth(self):
        for k in (0.05, 0.2):
            closed = lambda z, k=k: k / (z - 1.0 + k)
            cosine = (1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))
            expected = math.acos(cosine) / (2 * math.pi * TREF)
            self.assertAlmostEqual(loop.bandwidth_hz(closed, TREF), expected, delta=expected * 1e-6)

    def test_no_crossover_gives_none(self):
        fc, margin = loop.phase_margin_deg(lambda z: 0.5 + 0 * z, TREF)
        self.assertIsNone(fc)
        self.assertIsNone(margin)


class SampledLoopTest(unittest.TestCase):
    def constants(self, **changes):
        values = dict(Icp=25e-6, R=5.4e3, C1=36e-12, C2=0.37e-12, K=2.9e9, N=14, ts=2e-9,
                      tref=TREF, delay=2.5e-9)
        values.update(changes)
        return LoopConstants(**values)

    def test_filter_first_sample(self):
        lc = self.constants()
        C = lc.C1 + lc.C2
        tau = lc.R * lc.C1 * lc.C2 / C
        first = 1 / C + lc.C1 / (lc.C2 * C) * math.exp(-lc.ts / tau)
        # the impulse response's first sample is the limit for z to infinity
        self.assertAlmostEqual(loop.sampled_filter(lc, 1e12 + 0j).real, first, delta=first * 1e-9)

    def test_proportional_loop_against_its_continuous_form(self):
        # C1 so large that the integral part vanishes, and no ring delay
        lc = self.constants(C1=1e-6, delay=0.0)
        tau = lc.R * lc.C2
        held = math.exp(-lc.ts / tau) / lc.C2 / (1 - math.exp(-lc.tref / tau))
        f = 100e3
        expected = lc.Icp * lc.K * lc.tref * held / (lc.N * 2 * math.pi * f)
        value = abs(loop.open_loop(lc, loop.z_of(f, lc.tref)))
        self.assertAlmostEqual(value, expected, delta=expected * 2e-3)

    def test_sign_of_the_loop(self):
        lc = self.constants()
        # two integrators put L at -180 degrees at low frequency; a sign slip puts it at 0
        value = loop.open_loop(lc, loop.z_of(1e3, lc.tref))
        self.assertLess(value.real, 0)
        self.assertLess(abs(value.imag), abs(value.real))

    def test_twice_the_pump_raises_the_crossover(self):
        low = loop.phase_margin_deg(lambda z: loop.open_loop(self.constants(), z), TREF)[0]
        high = loop.phase_margin_deg(lambda z: loop.open_loop(self.constants(Icp=50e-6), z), TREF)[0]
        self.assertGreater(high / low, 1.6)
        self.assertLess(high / low, 2.2)


class StartResponseTest(unittest.TestCase):
    def constants(self, **changes):
        values = dict(Icp=25e-6, R=5.4e3, C1=36e-12, C2=0.37e-12, K=2.9e9, N=14, ts=2e-9,
                      tref=TREF, delay=2.5e-9)
        values.update(changes)
        return LoopConstants(**values)

    def test_polynomials_give_the_open_loop(self):
        lc = self.constants()
        numerator, denominator = loop.open_loop_polynomials(lc)
        for f in (1e4, 3e5, 2.7e6, 60e6):
            z = loop.z_of(f, lc.tref)
            value = (np.dot(numerator, z ** -np.arange(len(numerator)))
                     / np.dot(denominator, z ** -np.arange(len(denominator))))
            expected = loop.open_loop(lc, z)
            self.assertAlmostEqual(abs(value - expected) / abs(expected), 0.0, delta=1e-7)

    def test_step_follows_the_error_transfer(self):
        # the sum of e[k] z^-k is e0 E(z) / (1 - 1/z), which converges on the unit circle because E has a double zero at 1
        lc = self.constants()
        start = 5e-12
        errors = loop.start_response(lc, 4000, start)
        self.assertEqual(errors[0], start)
        self.assertEqual(errors[1], start)
        self.assertLess(abs(errors[-1]), 1e-9 * start)
        for f in (2e5, 1e6, 4e6):
            z = loop.z_of(f, lc.tref)
            found = np.sum(errors * z ** -np.arange(errors.size))
            expected = start * loop.error_transfer(lc, z) / (1 - 1 / z)
            self.assertAlmostEqual(abs(found - expected) / abs(expected), 0.0, delta=1e-6)

    def test_frequency_offset_drifts_before_the_loop_acts(self):
        lc = self.constants()
        frequency = lc.N / lc.tref * (1 - 1e-5)
        errors = loop.start_response(lc, 3, 0.0, frequency_hz=frequency)
        drift = lc.N / frequency - lc.tref
        self.assertAlmostEqual(errors[1], drift, delta=1e-9 * drift)
        self.assertGreater(errors[2], errors[1])

    def test_vf_above_vdac_speeds_the_ring(self):
        lc = self.constants()
        offset = 1e-4
        errors = loop.start_response(lc, 4, 0.0, vf_offset_v=offset)
        # one decision's step reaches the ring after the delay, in the second period after it
        share = lc.delay / lc.tref
        self.assertEqual(list(errors[:2]), [0.0, 0.0])
        self.assertAlmostEqual(errors[2], -lc.K * offset * lc.tref ** 2 / lc.N * (1 - share), delta=1e-18)

    def test_no_cycles_fails(self):
        with self.assertRaises(ValueError):
            loop.start_response(self.constants(), 0, 1e-12)


if __name__ == "__main__":
    unittest.main()
