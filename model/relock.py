from . import parameters as parameter_file
from .loop import select_of
from .plant import Plant
from .settle import LOCK_ERROR_S, START_GEAR, settle_cycle
from .tracker import Tracker

# STANDBY EXIT
# Reference cycles from the exit request, as standby_ctrl orders them. The ring
# restarts and the comparator auto-zeroes with hold closed, the divider is
# released, then hold opens and the PFD is enabled on the falling edge, and the
# counter starts on the second rising edge after that.
SLEEP_CYCLES = 8
WAKE_CYCLES = 4
RELEASE_CYCLE = WAKE_CYCLES
PUMP_CYCLE = RELEASE_CYCLE + 1
RUN_CYCLES = 1000
TAIL_CYCLES = 128
PHASES = 16


def standby_controls(cycle, code, band, icp, sel):
    """Logic outputs at a rising edge, counted from the standby exit (negative while asleep)."""
    controls = {"code": code, "band": band, "icp": icp, "sel": sel, "hold": 1, "sleep": 0, "pd": 0,
                "pfd_en": 0, "div_rst": 1, "az_en": 1, "trim": 16}
    if cycle < 0:
        controls.update(sleep=1, az_en=0)
    if cycle >= RELEASE_CYCLE:
        controls["div_rst"] = 0
    if cycle >= PUMP_CYCLE:
        controls.update(hold=0, pfd_en=1)
    return controls


def relock_run(parameters, N, band, code, icp, seed, restart_phase, gear=START_GEAR, cycles=RUN_CYCLES):
    """Phase errors from the standby exit, with the code retained and vf held at its vdac."""
    sel = select_of(N)
    plant = Plant(parameters, seed=seed, vf=parameter_file.vdac(parameters, code), noise=False,
                  restart_phase=restart_phase)
    tracker = Tracker(code, 0)
    errors = []
    for cycle in range(-SLEEP_CYCLES, cycles):
        controls = standby_controls(cycle, tracker.code, band, icp, sel)
        outcome = plant.cycle(controls)
        if cycle < 0:
            continue
        errors.append(outcome["phase_error_s"])
        if cycle == PUMP_CYCLE:
            tracker.load(tracker.code, gear)
        if cycle >= PUMP_CYCLE:
            tracker.step(outcome["q1"])
    return errors


def relock_time_s(parameters, errors):
    """Time from the exit to lock within 10 ps, or None when the run shows no settled tail."""
    index = settle_cycle(errors, LOCK_ERROR_S)
    if index is None or index > len(errors) - TAIL_CYCLES:
        return None
    return index * parameters["tref_s"]


def worst_relock(parameters, N, band, code, icp, gear=START_GEAR, phases=PHASES, cycles=RUN_CYCLES):
    """Worst relock over restart phases and every comparator seed: (time or None, seed, phase)."""
    worst = None
    seeds = range(1, len(parameters["comparator"]["offset_v"]) + 1)
    for seed in seeds:
        for step in range(phases):
            phase = step / phases
            errors = relock_run(parameters, N, band, code, icp, seed, phase, gear, cycles)
            time = relock_time_s(parameters, errors)
            key = float("inf") if time is None else time
            if worst is None or key > worst[0]:
                worst = (key, seed, phase)
    time, seed, phase = worst
    return (None if time == float("inf") else time), seed, phase
