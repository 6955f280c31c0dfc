import math

import numpy as np
from scipy import integrate, signal

from . import loop as linear
from .settle import ClosedLoop

BAND_LOW_HZ = 1e4
BAND_HIGH_HZ = 1e8
GRID_POINTS = 4000
SIMULATED_CYCLES = 2 ** 15
SEGMENT_CYCLES = 2 ** 14
SETTLING_CYCLES = 512


def integrate_psd(f, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a one-sided PSD sampled at rising frequencies f, between low and high."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the frequency grid must rise")
    if low < f[0] or high > f[-1]:
        raise ValueError("the band lies outside the frequency grid")
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    values = np.interp(grid, f, psd)
    return float(integrate.trapezoid(values, grid))


def frequency_grid():
    return np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, GRID_POINTS)


# SOURCE SPECTRA, in s^2/Hz of output edge time before the loop acts
def ring_psd(parameters, f, f_out):
    """Free-running ring phase noise a_w/f^2 + a_f/f^3, scaled to f_out as f_out^2."""
    points = parameters["noise"]["ring_phase"]
    point = min(points, key=lambda entry: abs(entry["f_hz"] - f_out))
    scale = (f_out / point["f_hz"]) ** 2
    phase = scale * (point["white_rad2_hz"] / f ** 2 + point["flicker_rad2_hz2"] / f ** 3)
    return phase / (2 * math.pi * f_out) ** 2


def dac_psd(parameters, f, f_out):
    """Ring frequency noise b_w + b_f/f from the DAC and its mirrors, as phase."""
    noise = parameters["noise"]["dac_frequency"]
    frequency = noise["white_hz2_per_hz"] + noise["flicker_hz2"] / f
    return frequency / f ** 2 / (2 * math.pi * f_out) ** 2


def pump_psd(parameters, f, Icp):
    """Current noise of the two branches, each conducting for the reset pulse, as input phase."""
    noise = parameters["noise"]["pump_current"]
    share = parameters["pfd"]["reset_s"] / parameters["tref_s"]
    current = 2 * (noise["white_a2_per_hz"] * share + noise["flicker_a2"] / f * share ** 2)
    return current * (parameters["tref_s"] / Icp) ** 2


def reference_psd(parameters, f):
    """Reference edge jitter, white up to half the reference rate."""
    sigma = parameters["noise"]["reference_jitter_s"]
    return np.full_like(np.asarray(f, dtype=float), 2 * sigma ** 2 * parameters["tref_s"])


# SHARES THROUGH THE LOOP
def analytic_shares(parameters, lc):
    f = frequency_grid()
    z = linear.z_of(f, lc.tref)
    high_pass = np.abs(linear.error_transfer(lc, z)) ** 2
    low_pass = np.abs(linear.closed_loop(lc, z)) ** 2
    f_out = lc.N / lc.tref
    shares = {
        "ring": integrate_psd(f, ring_psd(parameters, f, f_out) * high_pass),
        "dac": integrate_psd(f, dac_psd(parameters, f, f_out) * high_pass),
        "pump": integrate_psd(f, pump_psd(parameters, f, lc.Icp) * low_pass),
        "reference": integrate_psd(f, reference_psd(parameters, f) * low_pass),
    }
    return {name: math.sqrt(value) for name, value in shares.items()}


def phase_spectrum(errors, tref):
    errors = np.asarray(errors, dtype=float)
    return signal.welch(errors, fs=1.0 / tref, nperseg=SEGMENT_CYCLES, detrend="constant",
                        scaling="density", window="hann")


def comparator_share(parameters, N, band, code, icp, seed=1, cycles=SIMULATED_CYCLES):
    """Jitter that the comparator's noise adds through the tracker's code wander, simulated.

    The tracker runs in lock with and without the comparator's noise, and the
    noiseless run's spectrum (its dither) is taken off the noisy one.
    """
    integrals = []
    for noise in ({"comparator"}, set()):
        loop = ClosedLoop(parameters, N, band, icp, int(round(code)), seed=seed, noise=noise, offset=0.0)
        errors, _ = loop.run(SETTLING_CYCLES + cycles)
        tail = errors[SETTLING_CYCLES:]
        if any(error is None for error in tail):
            raise ValueError(f"N = {N}: fb was lost in the tracker's noise run")
        f, psd = phase_spectrum(tail, parameters["tref_s"])
        band_high = min(BAND_HIGH_HZ, f[-1])
        integrals.append(integrate_psd(f[1:], psd[1:], max(BAND_LOW_HZ, f[1]), band_high))
    return math.sqrt(max(integrals[0] - integrals[1], 0.0))


def random_jitter(parameters, N, band, code, icp, seed=1):
    lc = linear.constants(parameters, N, band, code, icp)
    shares = analytic_shares(parameters, lc)
    shares["comparator"] = comparator_share(parameters, N, band, code, icp, seed)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares
