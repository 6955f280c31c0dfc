import math

from . import parameters as parameter_file
from .loop import select_of
from .plant import Plant, per_seed

TRIM_BITS = 5
SETTLING_TAUS = 5


def settle_cycles(parameters):
    """Reference cycles in one detector settling time (five time constants)."""
    return math.ceil(SETTLING_TAUS * parameters["duty"]["detector_tau_s"] / parameters["tref_s"])


def trim_search(parameters, seed, N=14, noise=True):
    """Successive approximation on comparator 2, MSB first from code 0.

    Returns the final trim code and the number of reference cycles it took.
    """
    band, code = parameter_file.band_for_target(parameters, N / parameters["tref_s"])
    plant = Plant(parameters, seed=seed, vf=parameter_file.vdac(parameters, int(round(code))),
                  noise={"comparator"} if noise else set())
    controls = {"code": int(round(code)), "band": band, "icp": 0, "sel": select_of(N), "hold": 0,
                "sleep": 0, "pd": 0, "pfd_en": 0, "div_rst": 0, "az_en": 1, "trim": 0}
    wait = settle_cycles(parameters)
    result = 0
    cycles = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        result |= 1 << bit
        controls["trim"] = result
        for _ in range(wait):
            outcome = plant.cycle(controls)
            cycles += 1
        if outcome["q2"]:
            result &= ~(1 << bit)
    return result, cycles


def duty_of(parameters, seed, trim):
    duty = parameters["duty"]
    return duty["duty_pct_by_trim"][trim] + per_seed(duty["offset_pct"] or 0.0, seed, "duty.offset_pct")


def best_trim(parameters, seed):
    return min(range(1 << TRIM_BITS), key=lambda trim: abs(duty_of(parameters, seed, trim) - 50.0))


def duty_loop(parameters, N=14):
    """Trim search over every seed: worst duty after trim and before it, codes, search time."""
    seeds = range(1, len(parameters["comparator"]["offset_v"]) + 1)
    results = []
    for seed in seeds:
        trim, cycles = trim_search(parameters, seed, N)
        results.append({
            "seed": seed,
            "trim": trim,
            "best": best_trim(parameters, seed),
            "duty_pct": duty_of(parameters, seed, trim),
            "pretrim_pct": duty_of(parameters, seed, 16),
            "search_s": cycles * parameters["tref_s"],
        })
    return results
