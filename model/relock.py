from . import parameters as parameter_file
from .loop import select_of
from .plant import Plant
from .settle import LOCK_ERROR_S, settle_cycle
from .standby import START_GEAR, StandbyExit

# STANDBY EXIT RUN
# Cycle 0 is the rising edge that takes the register write ending standby, so
# every time below counts from there.
ASLEEP_CYCLES = 8
RUN_CYCLES = 1000
TAIL_CYCLES = 128
PHASES = 24
UNGEARED_PHASES = 8
TRIM = 16


def held_vf(parameters, code):
    """vf that the closed hold switch keeps against the leak, as at the end of standby."""
    return parameter_file.vdac(parameters, code) + parameters["pump"]["vf_leak_a"] * parameters["hold"]["r_ohm"]


def exit_cycles(parameters, N, band, code, icp, seed, restart_phase, gear=START_GEAR, cycles=RUN_CYCLES):
    """(cycle, controls, outcome) for each reference cycle around the standby exit.

    The code is retained, vf sits where hold keeps it, and the logic's own
    exit sequence drives the plant from a few cycles before the exit write.
    """
    sel = select_of(N)
    plant = Plant(parameters, seed=seed, vf=held_vf(parameters, code), noise=False,
                  restart_phase=restart_phase)
    logic = StandbyExit(code, start_gear=gear)
    q1 = 0
    for cycle in range(-ASLEEP_CYCLES, cycles):
        logic.rising(standby=cycle <= 0, power_down=False, q1=q1)
        controls = logic.controls(band, icp, sel, TRIM)
        outcome = plant.cycle(controls)
        logic.falling()
        q1 = outcome["q1"]
        yield cycle, controls, outcome


def relock_run(parameters, N, band, code, icp, seed, restart_phase, gear=START_GEAR, cycles=RUN_CYCLES):
    """Phase errors from the exit write on, None where fb is stopped."""
    return [outcome["phase_error_s"]
            for cycle, _, outcome in exit_cycles(parameters, N, band, code, icp, seed, restart_phase, gear, cycles)
            if cycle >= 0]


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
