import math
import unittest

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


if __name__ == "__main__":
    unittest.main()
