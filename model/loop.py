import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from . import parameters as parameter_file
from .plant import DIVIDE

MODES = (12, 14, 16)
GRID_LOW_HZ = 1e3


@dataclass
class LoopConstants:
    Icp: float          # pump current, A
    R: float            # filter resistor, ohm
    C1: float           # integrating capacitor, F
    C2: float           # ripple capacitor at vf, F
    K: float            # ring gain, Hz per volt of vdac
    N: int              # feedback division
    ts: float           # pump pulse to comparator decision, s
    tref: float         # reference period, s
    delay: float        # registering edge to ring frequency step, s


def constants(parameters, N, band, code, icp):
    p = parameters
    delays = p["delays"]
    return LoopConstants(
        Icp=p["pump"]["icp_a"][icp],
        R=p["filter"]["r_ohm"],
        C1=p["filter"]["c1_f"],
        C2=p["filter"]["c2_f"],
        K=parameter_file.ring_gain(p, band, code) / parameter_file.lsb_v(p, code),
        N=N,
        ts=p["comparator"]["decision_s"],
        tref=p["tref_s"],
        delay=delays["ref_to_dac_s"] + p["dac"]["settle_s"] / 2 + delays["dac_to_ring_s"],
    )


# TRANSFER FUNCTIONS
# Phase is the fb edge time minus the ref edge time, in seconds, sampled at the
# rising ref edges, and z = exp(j 2 pi f tref).
def pump(lc):
    """Charge per cycle for one second of phase error, C/s."""
    return lc.Icp


def sampled_filter(lc, z):
    """vf at the decision instant for one pump charge at the rising edge, V/C.

    The charge lands on C2 and leaks into C1 with tau = R C1 C2 / (C1 + C2). The
    integral part stays for good; the proportional part is what is left on C2
    at ts, and a little of it still at ts + tref and later.
    """
    C = lc.C1 + lc.C2
    tau = lc.R * lc.C1 * lc.C2 / C
    integral = 1.0 / C / (1.0 - 1.0 / z)
    proportional = lc.C1 / (lc.C2 * C) * math.exp(-lc.ts / tau) / (1.0 - math.exp(-lc.tref / tau) / z)
    return integral + proportional


def tracker(lc, z):
    """vdac follows the sampled vf one LSB at a time, taken as a gain of one."""
    return 1.0


def oscillator(lc, z):
    """fb phase for one volt of vdac decided in the cycle before, s/V.

    The code is registered on the next rising edge and steps the ring after
    lc.delay, so the frequency of one period is a blend of two decisions.
    """
    share = lc.delay / lc.tref
    blend = (1.0 - share) + share / z
    return -lc.K * lc.tref ** 2 / lc.N * blend / (z * (z - 1.0))


def open_loop(lc, z):
    return -pump(lc) * sampled_filter(lc, z) * tracker(lc, z) * oscillator(lc, z)


def closed_loop(lc, z):
    """Reference phase to output phase."""
    L = open_loop(lc, z)
    return L / (1.0 + L)


def error_transfer(lc, z):
    """Oscillator phase to output phase, the high-pass that the ring's noise sees."""
    return 1.0 / (1.0 + open_loop(lc, z))


def z_of(f, tref):
    return np.exp(2j * math.pi * np.asarray(f) * tref)


# STEP RESPONSE
def open_loop_polynomials(lc):
    """Numerator and denominator of L in powers of 1/z, the same L as open_loop."""
    C = lc.C1 + lc.C2
    tau = lc.R * lc.C1 * lc.C2 / C
    a = lc.C1 / (lc.C2 * C) * math.exp(-lc.ts / tau)
    b = math.exp(-lc.tref / tau)
    share = lc.delay / lc.tref
    gain = lc.Icp * lc.K * lc.tref ** 2 / lc.N
    numerator = gain * np.convolve([0.0, 0.0, 1.0 - share, share], [1.0 / C + a, -(b / C + a)])
    denominator = np.convolve(np.convolve([1.0, -1.0], [1.0, -1.0]), [1.0, -b])
    return numerator, denominator


def start_response(lc, cycles, start_error, vf_offset_v=0.0, frequency_hz=None):
    """Phase error at each rising edge after a start, in seconds.

    The start error holds from cycle 0, a ring away from N / tref adds its
    drift a cycle, and vf away from vdac by vf_offset_v moves vdac by that
    much at the first decision. The loop's error transfer acts on their sum.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("a step response needs at least one cycle")
    disturbance = np.full(cycles, float(start_error))
    if frequency_hz is not None:
        disturbance += np.arange(cycles) * (lc.N / frequency_hz - lc.tref)
    if vf_offset_v:
        share = lc.delay / lc.tref
        ring = -lc.K * lc.tref ** 2 / lc.N * np.array([0.0, 0.0, 1.0 - share, share])
        disturbance += signal.lfilter(ring, [1.0, -1.0], np.full(cycles, float(vf_offset_v)))
    numerator, denominator = open_loop_polynomials(lc)
    size = max(len(numerator), len(denominator))
    numerator = np.pad(numerator, (0, size - len(numerator)))
    denominator = np.pad(denominator, (0, size - len(denominator)))
    return signal.lfilter(denominator, denominator + numerator, disturbance)


# MARGINS
def crossover_hz(response, tref, low=GRID_LOW_HZ):
    """Lowest frequency where |L| falls through one, for an L(z) callable."""
    high = 0.5 / tref * 0.999
    grid = np.geomspace(low, high, 2000)
    magnitude = np.abs(response(z_of(grid, tref)))
    below = np.nonzero(magnitude < 1.0)[0]
    if magnitude[0] < 1.0 or below.size == 0:
        return None
    index = below[0]
    return optimize.brentq(lambda f: abs(response(z_of(f, tref))) - 1.0, grid[index - 1], grid[index])


def phase_margin_deg(response, tref, low=GRID_LOW_HZ):
    fc = crossover_hz(response, tref, low)
    if fc is None:
        return None, None
    grid = np.geomspace(low, fc, 2000)
    phase = np.unwrap(np.angle(response(z_of(grid, tref))))
    # a loop with two integrators starts at -180 degrees
    start = np.angle(response(z_of(low, tref)))
    offset = phase[0] - start
    margin = 180.0 + math.degrees(phase[-1] - offset)
    while margin > 180.0:
        margin -= 360.0
    while margin <= -180.0:
        margin += 360.0
    return fc, margin


def bandwidth_hz(closed, tref, low=GRID_LOW_HZ):
    """Highest -3 dB crossing of a closed-loop T(z) below tref's Nyquist frequency."""
    high = 0.5 / tref * 0.999
    grid = np.geomspace(low, high, 4000)
    magnitude = np.abs(closed(z_of(grid, tref)))
    level = 1.0 / math.sqrt(2.0)
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0:
        return None
    index = above[-1]
    if index == grid.size - 1:
        return None
    return optimize.brentq(lambda f: abs(closed(z_of(f, tref))) - level, grid[index], grid[index + 1])


@dataclass
class ModeFigures:
    N: int
    band: int
    code: float
    icp: int
    K_hz_per_lsb: float
    crossover_hz: float
    bandwidth_hz: float
    phase_margin_deg: float


def analyse(parameters, N, band, code, icp):
    lc = constants(parameters, N, band, code, icp)
    fc, margin = phase_margin_deg(lambda z: open_loop(lc, z), lc.tref)
    bw = bandwidth_hz(lambda z: closed_loop(lc, z), lc.tref)
    return ModeFigures(N=N, band=band, code=code, icp=icp,
                       K_hz_per_lsb=parameter_file.ring_gain(parameters, band, code),
                       crossover_hz=fc, bandwidth_hz=bw, phase_margin_deg=margin)


def mode_operating_point(parameters, N):
    """Band and code at which a mode locks, or None when no band reaches it."""
    return parameter_file.band_for_target(parameters, N / parameters["tref_s"])


def select_of(N):
    for sel, value in DIVIDE.items():
        if value == N:
            return sel
    raise ValueError(f"no divider setting gives N = {N}")
