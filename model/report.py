import math
import time

from . import duty as duty_loop
from . import jitter
from . import loop as linear
from . import parameters as parameter_file
from . import pump_table
from . import relock
from . import settle

STEP_ERRORS_PS = (20, -20, 40, -40, 60, -60, 100, -100)
CODE_ERRORS_LSB = (6, -6)
SETTLE_CYCLES = 750

# Loop bench plan: mode, preset band and pump setting at each corner
LOOP_PLAN = {"typical": (14, 3, 1), "slow": (16, 4, 1), "fast": (12, 2, 1)}
LOOP_START_PS = 40.0
LOOP_CYCLES = 60
LOOP_WINDOW = 32


class Report:
    def __init__(self, out):
        self.out = out

    def figure(self, name, value, digits=3):
        if isinstance(value, int):
            text = str(value)
        else:
            if not math.isfinite(value):
                raise ValueError(f"{name} came out as {value}")
            text = f"{value:.{digits}f}"
        print(f"{name} = {text}", file=self.out)

    def note(self, text):
        print(f"# {text}", file=self.out)


def label(value, unit):
    sign = "p" if value > 0 else "m"
    return f"{sign}{abs(value)}{unit}"


def operating_points(p, table):
    points = {}
    for N in linear.MODES:
        found = linear.mode_operating_point(p, N)
        if found is None:
            raise ValueError(f"no band reaches N = {N} at {N / p['tref_s'] / 1e9:.3f} GHz")
        band, code = found
        points[N] = (band, code, pump_table.setting_for(table, N, band))
    return points


def worst_bandwidth(figures):
    def inside(item):
        return min(math.log(item.bandwidth_hz / pump_table.BANDWIDTH_MIN_HZ),
                   math.log(pump_table.BANDWIDTH_MAX_HZ / item.bandwidth_hz))
    return min(figures, key=inside).bandwidth_hz


def run(p, out, trace=None, table_path=pump_table.DEFAULT_PATH, comparison_path=None):
    """Every figure of one corner; with a trace also its comparison, written side by side to comparison_path."""
    started = time.process_time()
    r = Report(out)
    table = pump_table.read(table_path)
    points = operating_points(p, table)
    r.note(f"model figures for the {p['corner']} corner from {p['generated_by']}")

    # LINEAR LOOP
    figures = []
    for N, (band, code, icp) in points.items():
        item = linear.analyse(p, N, band, code, icp)
        if item.bandwidth_hz is None or item.phase_margin_deg is None:
            raise ValueError(f"N = {N}: the linear loop has no crossover or no -3 dB point")
        figures.append(item)
    r.figure("bandwidth_mhz", worst_bandwidth(figures) / 1e6)
    r.figure("phase_margin_deg", min(item.phase_margin_deg for item in figures), 2)
    for item in figures:
        n = f"n{item.N}"
        r.figure(f"bandwidth_mhz_{n}", item.bandwidth_hz / 1e6)
        r.figure(f"phase_margin_deg_{n}", item.phase_margin_deg, 2)
        r.figure(f"crossover_mhz_{n}", item.crossover_hz / 1e6)
        r.figure(f"band_{n}", item.band)
        r.figure(f"code_{n}", item.code, 1)
        r.figure(f"icp_{n}", item.icp)
        r.figure(f"k_mhz_per_lsb_{n}", item.K_hz_per_lsb / 1e6, 4)

    # RANDOM JITTER
    r.note("random jitter is an estimate from simulated sensitivities and device noise")
    worst = None
    for N, (band, code, icp) in points.items():
        total, shares = jitter.random_jitter(p, N, band, code, icp)
        r.figure(f"random_jitter_ps_n{N}", total * 1e12)
        if worst is None or total > worst[0]:
            worst = (total, shares, N)
    total, shares, N = worst
    r.figure("random_jitter_ps", total * 1e12)
    r.figure("random_jitter_mode_n", N)
    for name in ("ring", "dac", "pump", "reference", "comparator"):
        r.figure(f"rj_{name}_ps", shares[name] * 1e12)

    # RELOCK
    # Every pump setting is swept, not only the table's, because a register
    # write can select any of them. The sweep without the gears, at the table's
    # settings and on fewer phases, shows why the acquisition needs them.
    window = relock.RUN_CYCLES * p["tref_s"]
    sweeps = ((relock.START_GEAR, "", pump_table.SETTINGS, relock.PHASES),
              (0, "_ungeared", None, relock.UNGEARED_PHASES))
    for gear, suffix, settings, phases in sweeps:
        worst = None
        for N, (band, code, table_icp) in points.items():
            mode_worst = None
            for icp in settings if settings is not None else (table_icp,):
                found, seed, phase = relock.worst_relock(p, N, band, int(round(code)), icp, gear, phases)
                value = found if found is not None else math.inf
                if mode_worst is None or value > mode_worst[0]:
                    mode_worst = (value, N, icp, seed, phase)
            if not suffix:
                r.figure(f"relock_us_n{N}", min(mode_worst[0], window) * 1e6)
            if worst is None or mode_worst[0] > worst[0]:
                worst = mode_worst
        value, N, icp, seed, phase = worst
        r.figure(f"relock_us{suffix}", min(value, window) * 1e6)
        r.figure(f"relock{suffix}_settled", int(math.isfinite(value)))
        r.figure(f"relock{suffix}_mode_n", N)
        r.figure(f"relock{suffix}_icp", icp)
        r.figure(f"relock{suffix}_seed", seed)
        r.figure(f"relock{suffix}_restart_phase", phase, 4)

    # SETTLING FROM STEPS
    unsettled = 0
    for gear, prefix in ((0, "settle_ns"), (settle.START_GEAR, "settle_geared_ns")):
        cases = [(error * 1e-12, 0, label(error, "ps")) for error in STEP_ERRORS_PS]
        cases += [(0.0, lsb, label(lsb, "lsb")) for lsb in CODE_ERRORS_LSB]
        for start_error, code_error, name in cases:
            longest = 0.0
            for N, (band, code, icp) in points.items():
                errors, _ = settle.step_response(p, N, band, code, icp, start_error, code_error, gear,
                                                 SETTLE_CYCLES)
                found = settle.settle_time_s(p, errors)
                if found is None:
                    unsettled += 1
                    found = SETTLE_CYCLES * p["tref_s"]
                longest = max(longest, found)
            r.figure(f"{prefix}_{name}", longest * 1e9, 1)
    r.figure("settle_unsettled", unsettled)

    # LOOP RUN RESIDUE
    plan = LOOP_PLAN.get(p["corner"])
    if plan is None:
        r.note(f"no loop run is planned at the {p['corner']} corner, so no residue is given")
    else:
        N, band, icp = plan
        code = parameter_file.code_for_frequency(p, band, N / p["tref_s"])
        if code is None:
            r.note(f"band {band} does not reach N = {N} here, so no residue is given")
        else:
            errors, _ = settle.step_response(p, N, band, code, icp, LOOP_START_PS * 1e-12, 0, 0, LOOP_CYCLES)
            window = errors[LOOP_CYCLES - LOOP_WINDOW:]
            r.figure("residue_ps", window[0] * 1e12, 2)
            r.figure("residue_max_ps", max(abs(error) for error in window) * 1e12, 2)

    # DUTY LOOP
    results = duty_loop.duty_loop(p)
    after = max(results, key=lambda item: abs(item["duty_pct"] - 50.0))
    before = max(results, key=lambda item: abs(item["pretrim_pct"] - 50.0))
    r.figure("duty_pct", after["duty_pct"], 2)
    r.figure("duty_error_pct", after["duty_pct"] - 50.0, 2)
    r.figure("pretrim_error_pct", before["pretrim_pct"] - 50.0, 2)
    r.figure("trim_code_error_lsb", max(abs(item["trim"] - item["best"]) for item in results))
    r.figure("trim_search_us", max(item["search_s"] for item in results) * 1e6, 3)
    for item in results:
        r.figure(f"trim_seed{item['seed']}", item["trim"])

    # PHASE STEP AGAINST TRANSISTORS
    if trace is not None:
        comparison = settle.compare_trace(p, trace)
        r.figure("step_error_pct", comparison.step_error_pct, 2)
        r.figure("step_error_cycle", comparison.step_error_cycle)
        r.figure("step_code_error_lsb", comparison.step_code_error_lsb)
        r.figure("step_code_error_cycle", comparison.step_code_error_cycle)
        if comparison_path is not None:
            text = settle.comparison_text(trace, comparison, f"settling trace against the model at the "
                                          f"{p['corner']} corner, parameters from {p['generated_by']}")
            with open(comparison_path, "w", encoding="utf-8") as handle:
                handle.write(text)

    r.figure("cpu_s", time.process_time() - started, 1)


def small_step(p, out, step_ps=settle.SMALL_STEP_PS, trace=None, cycles=settle.SMALL_STEP_CYCLES):
    """Overshoot and settling of the linear loop from a small step, with the time-domain model beside it.

    Without a trace the loop starts in lock at the corner's loop plan, and the
    model at the nearest whole code. A trace sets the start (its step, code,
    ring and vf - vdac) for both, and its own run is measured beside them over
    its length. A run that never settles prints its length with settled = 0.
    """
    r = Report(out)
    if trace is None:
        plan = LOOP_PLAN.get(p["corner"])
        if plan is None:
            raise ValueError(f"no loop run is planned at the {p['corner']} corner")
        code, results = settle.plan_small_step(p, plan, step_ps, cycles)
        N, band, icp = plan
        r.note(f"linear loop from a {step_ps:g} ps step in lock at the {p['corner']} corner: N = {N}, "
               f"band {band}, code {code:.1f}, pump setting {icp}; the model from code {int(round(code))}")
        r.figure("smallstep_ps", step_ps)
        _step_figures(r, "", results["linear"])
        _step_figures(r, "model_", results["model"], cycles)
        return
    results = settle.trace_small_step(p, trace, cycles)
    r.note(f"small step of {trace['start_error_ps']:g} ps at the {p['corner']} corner from the trace's start: "
           f"N = {trace['n']}, band {trace['band']}, code {trace['start_code']}, pump setting {trace['icp']}")
    r.figure("smallstep_ps", trace["start_error_ps"])
    _step_figures(r, "", results["linear"])
    length = len(trace["phase_error_ps"])
    for name in ("transistor", "model"):
        _step_figures(r, f"{name}_", results[name], length)


def _step_figures(r, prefix, figures, length=None):
    r.figure(f"{prefix}overshoot_pct", figures["overshoot_pct"], 2)
    for name in ("settle_cycles_10pct", "settle_cycles_1ps"):
        cycle = figures[name]
        if length is None:
            r.figure(f"{prefix}{name}", cycle)
        else:
            r.figure(f"{prefix}{name}", length if cycle is None else cycle)
            r.figure(f"{prefix}{name.replace('_cycles', 'd')}", int(cycle is not None))
