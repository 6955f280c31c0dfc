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
    "dac": {"vdac_code0_v": NUMBER, "vdac_code512_v": NUMBER, "vdac_code1023_v": NUMBER,
            "idac_code0_a": POSITIVE, "idac_code512_a": POSITIVE, "idac_code1023_a": POSITIVE,
            "settle_s": NONNEGATIVE},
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

# The ring restarts within 4 ns of wake (oscillator design note). The divider
# resets to a state three ring edges before its first fb edge at every corner
# (divider design note), and a release setup of zero counts every later edge.
OPTIONAL = {
    ("delays", "ring_start_s"): 4e-9,
    ("delays", "first_fb_cycles"): 3,
    ("delays", "divider_release_s"): 0.0,
    ("duty", "detector_zero_pct"): 50.0,
    ("duty", "offset_pct"): None,
}

BAND_COUNT = 8
CODE_MAX = 1023
CODE_MID = 512
DAC_KEYS = {"vdac": ("vdac_code0_v", "vdac_code512_v", "vdac_code1023_v"),
            "idac": ("idac_code0_a", "idac_code512_a", "idac_code1023_a")}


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
    delays["divider_release_s"] = _number(delays["divider_release_s"], "delays.divider_release_s", NONNEGATIVE)
    cycles = delays["first_fb_cycles"]
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ParameterError(f"delays.first_fb_cycles: expected a whole number of 1 or more, found {cycles!r}")
    duty = result["duty"]
    duty["detector_zero_pct"] = _number(duty["detector_zero_pct"], "duty.detector_zero_pct", POSITIVE)
    if duty["offset_pct"] is not None:
        duty["offset_pct"] = _list(duty["offset_pct"], "duty.offset_pct", NUMBER, None)

    for name in DAC_KEYS:
        if not min(_dac_slope(result, name, 0), _dac_slope(result, name, CODE_MAX)) > 0:
            raise ParameterError(f"dac: {name} must rise at every code on the parabola through codes 0, 512 "
                                 "and 1023")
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
def _three_points(low, mid, high, code):
    """Linear between codes 0 and 512 and between 512 and 1023."""
    if code <= CODE_MID:
        return low + (mid - low) * code / CODE_MID
    return mid + (high - mid) * (code - CODE_MID) / (CODE_MAX - CODE_MID)


def ring_frequency(parameters, band, code):
    """Ring output frequency, linear in code between the measured codes."""
    row = parameters["ring"]["bands"][band]
    return _three_points(row["f_code0_hz"], row["f_code512_hz"], row["f_code1023_hz"], code)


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


def _dac_points(parameters, name):
    return [parameters["dac"][key] for key in DAC_KEYS[name]]


def _quadratic(low, mid, high):
    """Slope at code 0 and curvature of the parabola through codes 0, 512 and 1023."""
    first = (mid - low) / CODE_MID
    curvature = ((high - mid) / (CODE_MAX - CODE_MID) - first) / CODE_MAX
    return first - curvature * CODE_MID, curvature


def _dac_value(parameters, name, code):
    low, mid, high = _dac_points(parameters, name)
    slope, curvature = _quadratic(low, mid, high)
    return low + slope * code + curvature * code * code


def _dac_slope(parameters, name, code):
    low, mid, high = _dac_points(parameters, name)
    slope, curvature = _quadratic(low, mid, high)
    return slope + 2 * curvature * code


# The compare copy loses output resistance as vdac rises, so its LSB falls
# smoothly across the range, and a parabola through the three measured codes
# follows it where two straight segments would leave about a quarter of the
# bow at codes 256 and 768.
def vdac(parameters, code):
    """Compare voltage at a code, on the parabola through codes 0, 512 and 1023."""
    return _dac_value(parameters, "vdac", code)


def idac(parameters, code):
    """Ring copy's current at a code, on the parabola through the same codes."""
    return _dac_value(parameters, "idac", code)


def lsb_v(parameters, code=None):
    """vdac step per LSB: the parabola's slope at a code, or the mean over the range without one."""
    if code is None:
        low, _, high = _dac_points(parameters, "vdac")
        return (high - low) / CODE_MAX
    return _dac_slope(parameters, "vdac", code)


def dac_bow_lsb(parameters, name="vdac"):
    """Departure at code 512 from the straight line through codes 0 and 1023, in that copy's mean LSB."""
    low, mid, high = _dac_points(parameters, name)
    step = (high - low) / CODE_MAX
    return (mid - (low + step * CODE_MID)) / step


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
