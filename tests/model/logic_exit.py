import cocotb

from harness import DIVIDE, BenchError, Harness
from test_logic import load, standby_cycle

from model import relock

# A standby of 5,000 cycles leaves vf within a nanovolt of where hold keeps it,
# so the model's run starts from the same state. After the bench's own 1,250
# cycles, vf is still up to 1.1 uV away at the 10 mV offset of seed 3, which
# can flip a marginal decision and move the relock by a few tens of cycles.
ASLEEP_CYCLES = 5000
CONTROLS = ("code", "band", "icp", "sel", "hold", "sleep", "pd", "pfd_en", "div_rst", "az_en")
ERROR_TOLERANCE_S = 1e-15


def compare(parameters, mode, seed, phase, records):
    """First disagreement between the logic's records and the model's exit run, or None."""
    start = records[0]
    N = DIVIDE[mode]
    model = relock.exit_cycles(parameters, N, start.controls["band"], start.code, start.controls["icp"],
                               seed, phase, cycles=len(records))
    for (cycle, controls, outcome), record in zip((row for row in model if row[0] >= 0), records):
        for name in CONTROLS:
            if controls[name] != record.controls[name]:
                return f"cycle {cycle}: {name} is {record.controls[name]} in the logic, {controls[name]} in the model"
        ours, theirs = outcome["phase_error_s"], record.outcome["phase_error_s"]
        if (ours is None) != (theirs is None) or (ours is not None and abs(ours - theirs) > ERROR_TOLERANCE_S):
            return f"cycle {cycle}: phase error {theirs} in the logic, {ours} in the model"
    return None


@cocotb.test()
@cocotb.parametrize(mode=[0, 1, 2], seed=[1, 2, 3, 4], phase=[0.0, 0.5])
async def standby_exit(dut, mode, seed, phase):
    """The logic's standby exit around the noiseless plant against the model's own exit run."""
    parameters = load()
    h = Harness(dut, parameters, seed=seed, vf=0.0, noise=False)
    h.plant.restart_phase = phase
    await h.start()
    await standby_cycle(h, mode, ASLEEP_CYCLES)

    asleep = [record.cycle for record in h.history if record.controls["sleep"] == 1]
    exit_write = asleep[-1]
    records = [record for record in h.history if record.cycle >= exit_write]
    problem = compare(parameters, mode, seed, phase, records)
    if problem is not None:
        raise BenchError(f"N = {DIVIDE[mode]}, seed {seed}, restart phase {phase}: {problem}")

    errors = [record.outcome["phase_error_s"] for record in records]
    time = relock.relock_time_s(parameters, errors)
    if time is None:
        raise BenchError(f"N = {DIVIDE[mode]}, seed {seed}, restart phase {phase}: no settled tail")
    dut._log.warning(f"N = {DIVIDE[mode]}, seed {seed}, restart phase {phase}: {len(records)} cycles agree, "
                     f"relock {time * 1e6:.3f} us after the exit write")
