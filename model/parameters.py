import copy
import json
import math


class ParameterError(ValueError):
    pass


# SCHEMA
# Each leaf names a check. Keys under OPTIONAL may be left out and take the
# value beside them.
NUMBER = "number"
POSITIVE = "positive"
NONNEGATIVE = "nonnegative"
TEXT = "text"

SCHEMA = {
    "generated_by": TEXT,
    "corner": TEXT,
    "vdd_v": POSITIVE,
    "tref_s": POSITIVE,
    "ring": {"bands": "bands"},
    "dac": {"vdac_code0_v": NUMBER, "vdac_code1023_v": NUMBER, "settle_s": NONNEGATIVE},
    "pump": {"icp_a": ("list", POSITIVE, 4), "up_dn_mismatch": NUMBER, "vf_leak_a": NUMBER},
    "filter": {"r_ohm": POSITIVE, "c1_f": POSITIVE, "c2_f": POSITIVE},
    "pfd": {"reset_s": POSITIVE},
    "comparator": {"offset_v": ("list", NUMBER, None), "noise_v_rms": NONNEGATIVE,
                   "decision_s": POSITIVE, "sample_f": NONNEGATIVE},
    "hold": {"r_ohm": POSITIVE},
    "delays": {"ref_to_dac_s": NONNEGATIVE, "dac_to_ring_s": NONNEGATIVE, "divider_s": NONNEGATIVE},
    "duty": {"duty_pct_by_trim": ("list", POSITIVE, 32), "detector_tau_s": POSITIVE,
             "detector_v_per_pct": POSITIVE, "comparator2_offset_v": "number_or_list"},
    "noise": {
        "ring_phase": "ring_phase",
        "dac_frequency": {"white_hz2_per_hz": NONNEGATIVE, "flicker_hz2": NONNEGATIVE},
        "pump_current": {"white_a2_per_hz": NONNEGATIVE, "flicker_a2": NONNEGATIVE},
        "reference_jitter_s": NONNEGATIVE,
    },
}

# The ring restarts within 4 ns of wake (oscillator design note), and the retimed
# divider release puts the first fb edge on the first ring edge after it.
OPTIONAL = {
    ("delays", "ring_start_s"): 4e-9,
    ("delays", "first_fb_cycles"): 1,
    ("duty", "detector_zero_pct"): 50.0,
    ("duty", "offset_pct"): None,
}

BAND_COUNT = 8
CODE_MAX = 1023


# CHECKS
def _number(value, path, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: expected a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{path}: {value} is not finite")
    if kind == POSITIVE and value <= 0:
        raise ParameterError(f"{path}: {value} must be above zero")
    if kind == NONNEGATIVE and value < 0:
        raise ParameterError(f"{path}: {value} must not be negative")
    return value


def _list(value, path, kind, length):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{path}: expected a list of numbers, found {value!r}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{path}: expected {length} values, found {len(value)}")
    return [_number(item, f"{path}[{index}]", kind) for index, item in enumerate(value)]


def _bands(value, path):
    if not isinstance(value, list) or len(value) != BAND_COUNT:
        raise ParameterError(f"{path}: expected {BAND_COUNT} bands")
    bands = []
    for index, entry in enumerate(value):
        where = f"{path}[{index}]"
        if not isinstance(entry, dict):
            raise ParameterError(f"{where}: expected an object")
        band = entry.get("band")
        if band != index or isinstance(band, bool):
            raise ParameterError(f"{where}: band must be {index}, found {band!r}")
        row = {"band": index}
        for key in ("f_code0_hz", "f_code512_hz", "f_code1023_hz"):
            if key not in entry:
                raise ParameterError(f"{where}.{key}: missing")
            row[key] = _number(entry[key], f"{where}.{key}", POSITIVE)
        if not row["f_code0_hz"] < row["f_code512_hz"] < row["f_code1023_hz"]:
            raise ParameterError(f"{where}: frequency must rise with code")
        bands.append(row)
    return bands


def _ring_phase(value, path):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{path}: expected a list of points")
    points = []
    for index, entry in enumerate(value):
        where = f"{path}[{index}]"
        if not isinstance(entry, dict):
            raise ParameterError(f"{where}: expected an object")
        point = {}
        for key, kind in (("f_hz", POSITIVE), ("white_rad2_hz", NONNEGATIVE),
                          ("flicker_rad2_hz2", NONNEGATIVE)):
            if key not in entry:
                raise ParameterError(f"{where}.{key}: missing")
            point[key] = _number(entry[key], f"{where}.{key}", kind)
        points.append(point)
    return points


def _check(value, rule, path):
    if isinstance(rule, dict):
        if not isinstance(value, dict):
            raise ParameterError(f"{path}: expected an object")
        result = dict(value)
        for key, inner in rule.items():
            where = f"{path}.{key}" if path else key
            if key not in value:
                raise ParameterError(f"{where}: missing")
            result[key] = _check(value[key], inner, where)
        return result
    if rule == TEXT:
        if not isinstance(value, str) or not value.strip():
            raise ParameterError(f"{path}: expected text")
        return value
    if rule in (NUMBER, POSITIVE, NONNEGATIVE):
        return _number(value, path, rule)
    if rule == "bands":
        return _bands(value, path)
    if rule == "ring_phase":
        return _ring_phase(value, path)
    if rule == "number_or_list":
        if isinstance(value, list):
            return _list(value, path, NUMBER, None)
        return _number(value, path, NUMBER)
    if isinstance(rule, tuple) and rule[0] == "list":
        return _list(value, path, rule[1], rule[2])
    raise AssertionError(rule)


def validate(parameters):
    """Checked copy of a parameter dict, with the optional keys filled in."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    result = _check(copy.deepcopy(parameters), SCHEMA, "")

    for (group, key), default in OPTIONAL.items():
        if key not in result[group]:
            result[group][key] = default
    delays = result["delays"]
    delays["ring_start_s"] = _number(delays["ring_start_s"], "delays.ring_start_s", NONNEGATIVE)
    cycles = delays["first_fb_cycles"]
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ParameterError(f"delays.first_fb_cycles: expected a whole number of 1 or more, found {cycles!r}")
    duty = result["duty"]
    duty["detector_zero_pct"] = _number(duty["detector_zero_pct"], "duty.detector_zero_pct", POSITIVE)
    if duty["offset_pct"] is not None:
        duty["offset_pct"] = _list(duty["offset_pct"], "duty.offset_pct", NUMBER, None)

    if result["dac"]["vdac_code1023_v"] <= result["dac"]["vdac_code0_v"]:
        raise ParameterError("dac: vdac must rise from code 0 to code 1023")
    if not abs(result["pump"]["up_dn_mismatch"]) < 1:
        raise ParameterError("pump.up_dn_mismatch: must lie between -1 and 1")
    if result["comparator"]["decision_s"] >= result["tref_s"]:
        raise ParameterError("comparator.decision_s: must fall inside the reference period")
    if delays["ref_to_dac_s"] + result["dac"]["settle_s"] / 2 + delays["dac_to_ring_s"] >= result["tref_s"]:
        raise ParameterError("delays: the code must reach the ring within one reference period")
    return result


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    try:
        return validate(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


def _reject_constant(name):
    raise ParameterError(f"{name} is not a number")


# DERIVED QUANTITIES
def ring_frequency(parameters, band, code):
    """Ring output frequency, linear in code between the measured codes."""
    row = parameters["ring"]["bands"][band]
    if code <= 512:
        return row["f_code0_hz"] + (row["f_code512_hz"] - row["f_code0_hz"]) * code / 512
    return row["f_code512_hz"] + (row["f_code1023_hz"] - row["f_code512_hz"]) * (code - 512) / (CODE_MAX - 512)


def ring_gain(parameters, band, code):
    """Frequency step per LSB at a code, in Hz."""
    row = parameters["ring"]["bands"][band]
    if code < 512:
        return (row["f_code512_hz"] - row["f_code0_hz"]) / 512
    return (row["f_code1023_hz"] - row["f_code512_hz"]) / (CODE_MAX - 512)


def code_for_frequency(parameters, band, frequency):
    """Code, as a real number, at which a band runs at a frequency, or None outside it."""
    row = parameters["ring"]["bands"][band]
    if frequency < row["f_code0_hz"] or frequency > row["f_code1023_hz"]:
        return None
    if frequency <= row["f_code512_hz"]:
        return 512 * (frequency - row["f_code0_hz"]) / (row["f_code512_hz"] - row["f_code0_hz"])
    return 512 + (CODE_MAX - 512) * (frequency - row["f_code512_hz"]) / (row["f_code1023_hz"] - row["f_code512_hz"])


def lsb_v(parameters):
    dac = parameters["dac"]
    return (dac["vdac_code1023_v"] - dac["vdac_code0_v"]) / CODE_MAX


def vdac(parameters, code):
    return parameters["dac"]["vdac_code0_v"] + lsb_v(parameters) * code


def band_for_target(parameters, frequency):
    """Band whose code at the target lies nearest mid-code, as band search ends."""
    best = None
    for band in range(BAND_COUNT):
        code = code_for_frequency(parameters, band, frequency)
        if code is None:
            continue
        if best is None or abs(code - 512) < abs(best[1] - 512):
            best = (band, code)
    return best
