import math
import unittest

import numpy as np
from scipy import linalg

from model.plant import Filter

R, C1, C2, R_HOLD = 5.4e3, 36e-12, 0.37e-12, 10.5e3


def reference(state, current, duration, hold, vdac):
    """The same network by the matrix exponential of its augmented state."""
    g = 1.0 / R_HOLD if hold else 0.0
    A = np.array([[-(1 / R + g) / C2, 1 / (R * C2), (current + g * vdac) / C2],
                  [1 / (R * C1), -1 / (R * C1), 0.0],
                  [0.0, 0.0, 0.0]])
    return linalg.expm(A * duration) @ np.array([state[0], state[1], 1.0])


class FilterTest(unittest.TestCase):
    def test_charge_splits_with_the_series_time_constant(self):
        network = Filter(R, C1, C2, R_HOLD, 0.3)
        tau = R * C1 * C2 / (C1 + C2)
        network.advance(25e-6, tau)
        total = C1 * network.v1 + C2 * network.vf
        self.assertAlmostEqual(total, (C1 + C2) * 0.3 + 25e-6 * tau, delta=1e-22)
        difference = 25e-6 * tau / C2 * (1 - math.exp(-1))
        self.assertAlmostEqual(network.vf - network.v1, difference, delta=1e-9)

    def test_open_against_the_matrix_exponential(self):
        network = Filter(R, C1, C2, R_HOLD, 0.25)
        network.v1 = 0.28
        network.advance(-12.5e-6, 3.1e-9)
        expected = reference((0.25, 0.28), -12.5e-6, 3.1e-9, False, 0.0)
        self.assertAlmostEqual(network.vf, expected[0], delta=1e-9)
        self.assertAlmostEqual(network.v1, expected[1], delta=1e-9)

    def test_hold_against_the_matrix_exponential(self):
        for duration in (0.2e-9, 4e-9, 400e-9, 40e-6):
            network = Filter(R, C1, C2, R_HOLD, 0.2)
            network.v1 = 0.35
            network.advance(1e-9, duration, hold=True, vdac=0.3)
            expected = reference((0.2, 0.35), 1e-9, duration, True, 0.3)
            self.assertAlmostEqual(network.vf, expected[0], delta=1e-9)
            self.assertAlmostEqual(network.v1, expected[1], delta=1e-9)

    def test_hold_is_first_order_with_c1_cut_off(self):
        network = Filter(1e18, C1, C2, R_HOLD, 0.1)
        tau = R_HOLD * C2
        network.advance(0.0, 2 * tau, hold=True, vdac=0.3)
        self.assertAlmostEqual(network.vf, 0.3 - 0.2 * math.exp(-2), delta=1e-7)

    def test_hold_settles_to_vdac(self):
        network = Filter(R, C1, C2, R_HOLD, 0.1)
        network.advance(0.0, 1e-3, hold=True, vdac=0.3)
        self.assertAlmostEqual(network.vf, 0.3, delta=1e-9)
        self.assertAlmostEqual(network.v1, 0.3, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
