import copy
import math

from . import parameters as parameter_file
from .loop import select_of
from .plant import Plant
from .tracker import Tracker

LOCK_ERROR_S = 10e-12
START_GEAR = 5


class ClosedLoop:
    """Plant and tracker in lock-step, tracking from a preset code."""

    def __init__(self, parameters, N, band, icp, code, gear=0, start_error=0.0, vf=None,
                 seed=1, noise=False, offset=None, trim=16):
        if vf is None:
            vf = parameter_file.vdac(parameters, code)
        self.plant = Plant(parameters, seed=seed, vf=vf, noise=noise, phase_error=start_error)
        if offset is not None:
            self.plant.offset = offset
        self.tracker = Tracker(code, gear)
        self.controls = {"code": int(code), "band": band, "icp": icp, "sel": select_of(N), "hold": 0,
                         "sleep": 0, "pd": 0, "pfd_en": 1, "div_rst": 0, "az_en": 1, "trim": trim}

    def run(self, cycles):
        """Phase error at each rising ref edge from the first pumped one, and the codes."""
        errors, codes = [], []
        for _ in range(cycles):
            outcome = self.plant.cycle(self.controls)
            errors.append(outcome["phase_error_s"])
            codes.append(self.controls["code"])
            self.controls["code"] = self.tracker.step(outcome["q1"])
        return errors, codes


def settle_cycle(errors, limit=LOCK_ERROR_S):
    """First cycle from which every later error stays within the limit, or None."""
    settled = None
    for index in range(len(errors) - 1, -1, -1):
        error = errors[index]
        if error is None or abs(error) > limit:
            break
        settled = index
    return settled


# STEP RESPONSES
def step_response(parameters, N, band, code, icp, start_error=0.0, code_error=0, gear=0, cycles=500):
    """Phase errors after a start error or a code offset from lock, noiseless and without offset."""
    start = int(round(code))
    loop = ClosedLoop(parameters, N, band, icp, min(max(start + code_error, 0), 1023), gear=gear,
                      start_error=start_error, vf=parameter_file.vdac(parameters, start),
                      noise=False, offset=0.0)
    errors, codes = loop.run(cycles)
    return errors, codes


def settle_time_s(parameters, errors):
    index = settle_cycle(errors)
    if index is None:
        return None
    return index * parameters["tref_s"]


# TRANSISTOR TRACE COMPARISON
def fitted_band(parameters, trace):
    """Parameters whose trace band follows the loop run's own open-loop fit, when the trace gives one.

    The tail of a phase step depends on where the start code sits against the
    lock code, and half an LSB (0.01 % of the frequency) moves it by about 5 ps,
    so the ring is taken from runs of the same deck at the same time step.
    """
    if trace["f_start_hz"] is None:
        return parameters
    p = copy.deepcopy(parameters)
    row = p["ring"]["bands"][trace["band"]]
    slope = trace["k_hz_per_lsb"]
    if slope is None:
        slope = parameter_file.ring_gain(parameters, trace["band"], trace["start_code"])
    start = trace["start_code"]
    row.update(f_code0_hz=trace["f_start_hz"] - slope * start,
               f_code512_hz=trace["f_start_hz"] + slope * (512 - start),
               f_code1023_hz=trace["f_start_hz"] + slope * (1023 - start))
    return parameter_file.validate(p)


def compare_trace(parameters, trace, icp):
    """Largest model-minus-transistor phase error over the trace, as a share of the start step."""
    N, band = trace["n"], trace["band"]
    parameters = fitted_band(parameters, trace)
    loop = ClosedLoop(parameters, N, band, icp, trace["start_code"], gear=trace["gear"],
                      start_error=trace["start_error_ps"] * 1e-12, vf=trace["start_vf_v"],
                      noise=False, offset=0.0)
    model_errors, _ = loop.run(len(trace["phase_error_ps"]))
    worst = 0.0
    for cycle, (model, measured) in enumerate(zip(model_errors, trace["phase_error_ps"])):
        if model is None:
            raise ValueError(f"the model lost fb at cycle {cycle} of the trace run")
        worst = max(worst, abs(model * 1e12 - measured))
    return 100.0 * worst / abs(trace["start_error_ps"]), model_errors


def read_trace(path):
    """Transistor settling trace: 'name = value' header lines, then one phase error in ps a line."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    header, values = {}, []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if "=" in text:
            name, _, value = text.partition("=")
            header[name.strip()] = value.strip()
            continue
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: '{text}' is not finite")
        values.append(value)
    trace = {}
    for name, kind in (("start_error_ps", float), ("start_code", int), ("band", int), ("n", int)):
        if name not in header:
            raise ValueError(f"{path}: header line '{name} = ...' is missing")
        trace[name] = _parse(path, name, header[name], kind)
    trace["gear"] = _parse(path, "gear", header.get("gear", "0"), int)
    trace["start_vf_v"] = _parse(path, "start_vf_v", header["start_vf_v"], float) if "start_vf_v" in header else None
    trace["icp"] = _parse(path, "icp", header["icp"], int) if "icp" in header else None
    for name in ("f_start_hz", "k_hz_per_lsb"):
        trace[name] = _parse(path, name, header[name], float) if name in header else None
        if trace[name] is not None and trace[name] <= 0:
            raise ValueError(f"{path}: {name} must be above zero")
    if trace["start_error_ps"] == 0:
        raise ValueError(f"{path}: a start error of zero gives no step to compare")
    if trace["n"] not in (12, 14, 16) or not 0 <= trace["band"] <= 7 or not 0 <= trace["start_code"] <= 1023:
        raise ValueError(f"{path}: n, band or start_code lies outside its range")
    if trace["icp"] is not None and not 0 <= trace["icp"] <= 3:
        raise ValueError(f"{path}: icp lies outside 0 to 3")
    if len(values) < 8:
        raise ValueError(f"{path}: {len(values)} phase errors, at least 8 are needed")
    trace["phase_error_ps"] = values
    return trace


def _parse(path, name, text, kind):
    try:
        value = kind(text)
    except ValueError:
        raise ValueError(f"{path}: {name} = '{text}' is not a {kind.__name__}") from None
    if kind is float and not math.isfinite(value):
        raise ValueError(f"{path}: {name} = '{text}' is not finite")
    return value
