import copy
import math
from dataclasses import dataclass

from . import loop as linear
from . import parameters as parameter_file
from .loop import select_of
from .plant import Plant
from .standby import START_GEAR
from .tracker import Tracker

LOCK_ERROR_S = 10e-12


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


# TRANSISTOR TRACE
# Header names and their types. Every one must be given once.
TRACE_HEADER = {
    "start_error_ps": float,
    "start_code": int,
    "band": int,
    "n": int,
    "icp": int,
    "gear": int,
    "start_vf_v": float,
    "start_vf_minus_vdac_v": float,
    "f_start_hz": float,
    "k_hz_per_lsb": float,
}
TRACE_MIN_CYCLES = 8


def read_trace(path):
    """Transistor settling trace: 'name = value' header lines, then a phase error in ps and a code a line."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    header, errors, codes = {}, [], []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if "=" in text:
            name, _, value = (part.strip() for part in text.partition("="))
            if errors:
                raise ValueError(f"{where}: header line '{name}' after the first cycle")
            if name not in TRACE_HEADER:
                raise ValueError(f"{where}: '{name}' is not a trace header name")
            if name in header:
                raise ValueError(f"{where}: '{name}' is given twice")
            header[name] = _parse(where, name, value, TRACE_HEADER[name])
            continue
        fields = text.split()
        if len(fields) == 1:
            raise ValueError(f"{where}: one column; each cycle needs its phase error in ps and its code "
                             "(the one-column form is no longer read)")
        if len(fields) != 2:
            raise ValueError(f"{where}: '{text}' is not a phase error in ps and a code")
        errors.append(_parse(where, "phase error", fields[0], float))
        codes.append(_parse(where, "code", fields[1], int))

    missing = [name for name in TRACE_HEADER if name not in header]
    if missing:
        raise ValueError(f"{path}: header lines missing for {', '.join(missing)}")
    trace = dict(header)
    if trace["start_error_ps"] == 0:
        raise ValueError(f"{path}: a start error of zero gives no step to compare")
    if trace["n"] not in (12, 14, 16) or not 0 <= trace["band"] <= 7:
        raise ValueError(f"{path}: n or band lies outside its range")
    if not 0 <= trace["icp"] <= 3 or not 0 <= trace["gear"] <= 7:
        raise ValueError(f"{path}: icp or gear lies outside its range")
    for name in ("start_vf_v", "f_start_hz", "k_hz_per_lsb"):
        if trace[name] <= 0:
            raise ValueError(f"{path}: {name} must be above zero")
    outside = [code for code in [trace["start_code"]] + codes if not 0 <= code <= parameter_file.CODE_MAX]
    if outside:
        raise ValueError(f"{path}: code {outside[0]} lies outside 0 to {parameter_file.CODE_MAX}")
    if len(errors) < TRACE_MIN_CYCLES:
        raise ValueError(f"{path}: {len(errors)} cycles, at least {TRACE_MIN_CYCLES} are needed")
    if codes[0] != trace["start_code"]:
        raise ValueError(f"{path}: the first cycle's code {codes[0]} is not start_code {trace['start_code']}")
    trace["phase_error_ps"] = errors
    trace["code"] = codes
    return trace


def _parse(where, name, text, kind):
    try:
        value = kind(text)
    except ValueError:
        kind_name = "whole number" if kind is int else "number"
        raise ValueError(f"{where}: {name} '{text}' is not a {kind_name}") from None
    if kind is float and not math.isfinite(value):
        raise ValueError(f"{where}: {name} '{text}' is not finite")
    return value


# COMPARISON WITH THE TRANSISTORS
def fitted_band(parameters, trace):
    """Parameters whose trace band is the straight line of the loop run's own ring at the start code.

    The tail of a phase step depends on where the start code sits against the
    lock code, and half an LSB (0.01 % of the frequency) moves it by about 5 ps,
    so the ring is taken from runs of the same deck at the same time step.
    """
    p = copy.deepcopy(parameters)
    row = p["ring"]["bands"][trace["band"]]
    slope = trace["k_hz_per_lsb"]
    start = trace["start_code"]
    row.update(f_code0_hz=trace["f_start_hz"] - slope * start,
               f_code512_hz=trace["f_start_hz"] + slope * (512 - start),
               f_code1023_hz=trace["f_start_hz"] + slope * (1023 - start))
    return parameter_file.validate(p)


def trace_start(parameters, trace):
    """Fitted parameters and the model's own vf for the trace's start."""
    p = fitted_band(parameters, trace)
    vf = parameter_file.vdac(p, trace["start_code"]) + trace["start_vf_minus_vdac_v"]
    return p, vf


def model_run(parameters, trace):
    """The model's phase errors (ps) and codes over the trace, from the trace's start."""
    p, vf = trace_start(parameters, trace)
    loop = ClosedLoop(p, trace["n"], trace["band"], trace["icp"], trace["start_code"], gear=trace["gear"],
                      start_error=trace["start_error_ps"] * 1e-12, vf=vf, noise=False, offset=0.0)
    errors, codes = loop.run(len(trace["phase_error_ps"]))
    for cycle, error in enumerate(errors):
        if error is None:
            raise ValueError(f"the model lost fb at cycle {cycle} of the trace run")
    return [error * 1e12 for error in errors], codes


def largest_difference(first, second):
    """(largest |a - b|, its first cycle) over two equally long runs."""
    if len(first) != len(second) or not first:
        raise ValueError("the two runs must hold the same number of cycles, at least one")
    worst, at = -1.0, None
    for cycle, (a, b) in enumerate(zip(first, second)):
        difference = abs(a - b)
        if difference > worst:
            worst, at = difference, cycle
    return worst, at


@dataclass
class TraceComparison:
    step_error_pct: float           # largest phase difference, % of the start error
    step_error_cycle: int
    step_code_error_lsb: int        # largest code difference
    step_code_error_cycle: int
    model_phase_error_ps: list
    model_code: list


def compare_trace(parameters, trace):
    """The model from the trace's start against the transistors, cycle by cycle on phase and code."""
    errors, codes = model_run(parameters, trace)
    phase, phase_cycle = largest_difference(errors, trace["phase_error_ps"])
    code, code_cycle = largest_difference(codes, trace["code"])
    return TraceComparison(step_error_pct=100.0 * phase / abs(trace["start_error_ps"]),
                           step_error_cycle=phase_cycle, step_code_error_lsb=int(code),
                           step_code_error_cycle=code_cycle, model_phase_error_ps=errors, model_code=codes)


def comparison_text(trace, comparison, comment):
    """Both runs side by side, one reference cycle a line."""
    lines = [f"# {comment}", "# cycle, transistors: phase error (ps) and code, model: phase error (ps) and code"]
    rows = zip(trace["phase_error_ps"], trace["code"], comparison.model_phase_error_ps, comparison.model_code)
    for cycle, (error, code, model_error, model_code) in enumerate(rows):
        lines.append(f"{cycle} {error:.4f} {code} {model_error:.4f} {model_code}")
    return "\n".join(lines) + "\n"


# SMALL STEP IN THE LINEAR RANGE
# The plan takes the tracker as linear up to about 10 ps of error a cycle and
# slewing beyond, so a larger step is refused.
LINEAR_STEP_MAX_PS = 10.0
SMALL_STEP_PS = 5.0
SMALL_STEP_CYCLES = 400
SETTLE_SHARE = 0.1
SETTLE_PS = 1.0
SETTLE_WINDOW = 32                 # cycles within the limit at the run's end, as the lock measurement asks


def overshoot_pct(errors, step):
    """Largest excursion past zero, against the step's sign, in % of the step."""
    sign = math.copysign(1.0, step)
    beyond = max(-sign * error for error in errors)
    return 100.0 * max(beyond, 0.0) / abs(step)


def step_figures(errors, step):
    """Overshoot (%) and the cycles to settle within 10 % of the step and within 1 ps.

    A run settles only when it then stays within the limit for the last
    SETTLE_WINDOW cycles or more, and a run that does not gives None.
    """
    figures = {"overshoot_pct": overshoot_pct(errors, step)}
    for name, limit in (("settle_cycles_10pct", SETTLE_SHARE * abs(step)), ("settle_cycles_1ps", SETTLE_PS)):
        cycle = settle_cycle(errors, limit)
        figures[name] = cycle if cycle is not None and len(errors) - cycle >= SETTLE_WINDOW else None
    return figures


def _check_small(step_ps):
    if not 0 < abs(step_ps) <= LINEAR_STEP_MAX_PS:
        raise ValueError(f"a small step lies within {LINEAR_STEP_MAX_PS:g} ps of zero, where the tracker is "
                         f"linear, and is not zero: {step_ps:g} ps")


def linear_step(lc, step_ps, cycles, vf_offset_v=0.0, frequency_hz=None):
    """The linear loop's phase errors (ps) from a start, and its figures, which must settle within the run."""
    errors = [float(value) * 1e12 for value in
              linear.start_response(lc, cycles, step_ps * 1e-12, vf_offset_v, frequency_hz)]
    figures = step_figures(errors, step_ps)
    if figures["settle_cycles_10pct"] is None or figures["settle_cycles_1ps"] is None:
        raise ValueError(f"the linear loop has not settled within {cycles} cycles")
    return errors, figures


def plan_small_step(parameters, plan, step_ps=SMALL_STEP_PS, cycles=SMALL_STEP_CYCLES):
    """The linear loop in lock at a plan's (N, band, pump setting) from a step of the reference, and the model.

    The time-domain model starts at the whole code nearest the lock code, with
    vf at its vdac, as a transistor run must.
    """
    _check_small(step_ps)
    N, band, icp = plan
    code = parameter_file.code_for_frequency(parameters, band, N / parameters["tref_s"])
    if code is None:
        raise ValueError(f"band {band} does not reach N = {N} at the {parameters['corner']} corner")
    lc = linear.constants(parameters, N, band, code, icp)
    _, figures = linear_step(lc, step_ps, cycles)
    model, _ = step_response(parameters, N, band, code, icp, start_error=step_ps * 1e-12, cycles=cycles)
    if None in model:
        raise ValueError(f"the model lost fb at cycle {model.index(None)} of the small step")
    return code, {"linear": figures, "model": step_figures([error * 1e12 for error in model], step_ps)}


def trace_small_step(parameters, trace, cycles=SMALL_STEP_CYCLES):
    """Figures of the transistors, the time-domain model and the linear loop from a small-step trace's start.

    The linear loop starts from the same state: the ring at f_start_hz and vf
    away from vdac by the trace's offset.
    """
    step = trace["start_error_ps"]
    _check_small(step)
    model, _ = model_run(parameters, trace)
    p, _ = trace_start(parameters, trace)
    start = trace["start_code"]
    lc = linear.constants(p, trace["n"], trace["band"], start, trace["icp"])
    _, figures = linear_step(lc, step, cycles, vf_offset_v=trace["start_vf_minus_vdac_v"],
                             frequency_hz=trace["f_start_hz"])
    return {"linear": figures, "transistor": step_figures(trace["phase_error_ps"], step),
            "model": step_figures(model, step)}
