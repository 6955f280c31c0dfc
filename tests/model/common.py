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


def trace_text(header, errors_ps, codes, comment="made by the test"):
    """A settling trace in the loop bench's form: header lines, then a phase error in ps and a code a line."""
    lines = [f"# {comment}"] + [f"{name} = {value!r}" for name, value in header.items()]
    lines += [f"{error:.9f} {code}" for error, code in zip(errors_ps, codes)]
    return "\n".join(lines) + "\n"


def model_trace(parameters, n, band, code, icp, start_ps, cycles, vf_offset_v=0.0, gear=0):
    """Header and the model's own run from a start, as the loop bench would record it."""
    from model import parameters as parameter_file
    from model import settle

    vf = parameter_file.vdac(parameters, code) + vf_offset_v
    loop = settle.ClosedLoop(parameters, n, band, icp, code, gear=gear, start_error=start_ps * 1e-12, vf=vf,
                             noise=False, offset=0.0)
    errors, codes = loop.run(cycles)
    header = {"start_error_ps": float(start_ps), "start_code": code, "band": band, "n": n, "icp": icp,
              "gear": gear, "start_vf_v": vf, "start_vf_minus_vdac_v": vf_offset_v,
              "f_start_hz": parameter_file.ring_frequency(parameters, band, code),
              "k_hz_per_lsb": parameter_file.ring_gain(parameters, band, code)}
    return header, [error * 1e12 for error in errors], codes
