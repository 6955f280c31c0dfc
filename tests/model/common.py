import copy
import json
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "cases"


def case_path(corner):
    return CASES / f"model_parameters_{corner}.json"


def case(corner="typical"):
    with open(case_path(corner), encoding="utf-8") as handle:
        return json.load(handle)


def quiet(corner="typical", frequency=3.5e9, band=3):
    """A typical file with no leak, no sampling charge, and band 3 at exactly 3.5 GHz at code 512."""
    p = copy.deepcopy(case(corner))
    p["pump"]["vf_leak_a"] = 0.0
    p["comparator"]["sample_f"] = 0.0
    p["ring"]["bands"][band].update(f_code0_hz=frequency - 0.35e9, f_code512_hz=frequency,
                                    f_code1023_hz=frequency + 0.35e9)
    return p


def controls(**changes):
    values = {"code": 512, "band": 3, "icp": 1, "sel": 1, "hold": 0, "sleep": 0, "pd": 0,
              "pfd_en": 0, "div_rst": 0, "az_en": 1, "trim": 16}
    values.update(changes)
    return values
