import copy
import math
import os
from pathlib import Path

import cocotb

from harness import (BAND, CAL_START, CLEAR, CODE, CODE_STATUS, CONTROL, DIVIDE, DUTY_STEP, GEAR,
                     LOCK_COUNT, LOCK_WINDOW, MODE, POWER_DOWN, PUMP_N12, PUMP_N14, PUMP_N16, SETTLE,
                     STANDBY, STATUS, TRIM, BenchError, Harness)
from model import parameters as parameter_file

HERE = Path(__file__).resolve().parent
PARAMETER_DIR = Path(os.environ.get("LOGIC_PARAMETER_DIR", HERE.parent / "cases"))

RAIL_MARGIN = 32            # a locked code this far from either rail counts as clear of it
CALIBRATION_LIMIT = 8000    # cycles from calibration start to lock
RELOCK_LIMIT = 2000         # cycles from standby exit to lock


# PARAMETERS
def load(corner="typical"):
    path = PARAMETER_DIR / f"model_parameters_{corner}.json"
    return parameter_file.load(path)


def target_hz(parameters, mode):
    return DIVIDE[mode] / parameters["tref_s"]


def scaled(parameters, factor):
    """Copy with every band's frequencies multiplied by factor."""
    result = copy.deepcopy(parameters)
    for row in result["ring"]["bands"]:
        for key in ("f_code0_hz", "f_code512_hz", "f_code1023_hz"):
            row[key] *= factor
    return result


def centred(parameters, mode, band, ratio):
    """Copy whose band table puts the mode's target at ratio times the band's centre."""
    centre = parameters["ring"]["bands"][band]["f_code512_hz"]
    return scaled(parameters, target_hz(parameters, mode) / (ratio * centre))


def noise_window(parameters):
    """Lock window from the comparator's measured noise: three times its rms in LSB, at least 2."""
    sigma = parameters["comparator"]["noise_v_rms"] / parameter_file.lsb_v(parameters)
    return min(7, max(2, math.ceil(3 * sigma)))


def band_near(parameters, mode):
    """Band whose centre lies nearest the mode's target."""
    target = target_hz(parameters, mode)
    return min(range(8), key=lambda band: abs(parameters["ring"]["bands"][band]["f_code512_hz"] - target))


# CHECKS
def check(condition, message):
    if not condition:
        raise BenchError(message)


def check_locked(h, mode, what):
    """Lock flag, code clear of the rails and the plant's phase error over the last 64 cycles."""
    record = h.last()
    check(record.lock == 1, f"{what}: lock is not asserted")
    check(RAIL_MARGIN <= record.code <= 1023 - RAIL_MARGIN,
          f"{what}: locked at code {record.code}, within {RAIL_MARGIN} of a rail")
    errors = h.phase_errors_ps(64)
    check(all(error is not None for error in errors), f"{what}: fb missing near the ref edge")
    worst = max(abs(error) for error in errors)
    check(worst < 50, f"{what}: phase error up to {worst:.1f} ps over the last 64 cycles")
    ring = record.outcome["ring_hz"]
    wanted = target_hz(h.parameters, mode)
    check(abs(ring / wanted - 1) < 2e-3, f"{what}: ring at {ring / 1e9:.4f} GHz for {wanted / 1e9:.3f} GHz")


async def calibrate(h, mode, limit=CALIBRATION_LIMIT):
    """Cold start: mode, calibration start, and the cycles to lock."""
    await h.write(LOCK_WINDOW, noise_window(h.parameters))
    await h.write(MODE, mode)
    await h.write(CONTROL, CAL_START)
    return await h.run_until(lambda harness: harness.last().lock == 1, limit, "lock after calibration")


def report(h, text):
    h.dut._log.warning(text)


async def start_at(h, mode, band, code, settle=None):
    """Start with the band and code given by the override registers, no counting."""
    await h.write(LOCK_WINDOW, noise_window(h.parameters))
    await h.write(BAND, 0x8 | band)
    await h.write(CODE, 0x400 | code)
    if settle is not None:
        await h.write(SETTLE, settle)
    await h.write(MODE, mode)
    await h.write(CONTROL, CAL_START)
    return await h.run_until(lambda harness: harness.last().lock == 1, CALIBRATION_LIMIT, "lock")


def lock_point(parameters, mode):
    """Band and code at which the plant runs at the mode's target."""
    found = parameter_file.band_for_target(parameters, target_hz(parameters, mode))
    check(found is not None, "no band of the parameter file reaches the target")
    return found[0], round(found[1])


def first(records, condition, what):
    for record in records:
        if condition(record):
            return record.cycle
    raise BenchError(f"{what} never happened")


def check_gears(records, what):
    """32 steps each of 32, 16, 8, 4 and 2 LSB, then 1 LSB, from the records of an acquisition."""
    counted = {gear: 0 for gear in range(6)}
    for now, following in zip(records, records[1:]):
        step = following.code - now.code
        if step == 0 and following.gear == now.gear:
            continue
        size = 1 << now.gear
        saturated = following.code in (0, 1023)
        check(abs(step) == size or (saturated and abs(step) < size),
              f"{what}: cycle {now.cycle} stepped {step} in gear {now.gear}")
        counted[now.gear] += 1
    for gear in range(5, 0, -1):
        check(counted[gear] == 32, f"{what}: {counted[gear]} steps of {1 << gear} LSB, not 32")
    check(counted[0] > 0, f"{what}: no 1-LSB tracking after the gears")


# COLD START
@cocotb.test()
async def cold_start(dut):
    """Calibration and lock from vf at 0 V at 3.5 GHz."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    cycles = await calibrate(h, 1)
    await h.run(256)
    check_locked(h, 1, "cold start")
    status = await h.status()
    check(status["cal_fail"] == 0 and status["lost"] == 0, f"cold start: status {status}")

    # The counter stays frozen with hold closed and the pump off until vf settles.
    settle = [r for r in h.history if r.controls["hold"] and r.controls["div_rst"] and not r.controls["pfd_en"]]
    check(len(settle) >= 1024, f"cold start: {len(settle)} settling cycles, not 1024")
    check(len({r.code for r in settle[-1024:]}) == 1, "cold start: the code moved while vf settled")
    vf_error = abs(settle[-1].outcome["vf_v"] - settle[-1].outcome["vdac_v"]) / parameter_file.lsb_v(parameters)
    report(h, f"cold start: lock after {cycles} cycles, band {h.last().controls['band']} "
              f"code {h.last().code}, vf {vf_error:.1f} LSB from vdac when hold opened")


@cocotb.test()
@cocotb.parametrize(mode=[0, 1, 2], ratio=[1.00, 1.03, 1.06, 1.09, 1.11])
async def target_in_band(dut, mode, ratio):
    """Each mode's target at a ratio of a band centre must lock clear of the rails (R3)."""
    base = load()
    parameters = centred(base, mode, band_near(base, mode), ratio)
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    cycles = await calibrate(h, mode)
    await h.run(256)
    check_locked(h, mode, f"N = {DIVIDE[mode]} at {ratio:.2f} of a band centre")
    report(h, f"N = {DIVIDE[mode]} at {ratio:.2f}: lock after {cycles} cycles, "
              f"band {h.last().controls['band']} code {h.last().code}")


@cocotb.test()
@cocotb.parametrize(corner=["slow", "fast"])
async def cold_start_corner(dut, corner):
    """Cold start with the slow and fast corners' parameters, 4.0 and 3.0 GHz."""
    mode = 2 if corner == "slow" else 0
    h = Harness(dut, load(corner), vf=0.0)
    await h.start()
    cycles = await calibrate(h, mode)
    await h.run(256)
    check_locked(h, mode, f"cold start at {corner}")
    report(h, f"cold start at {corner}: lock after {cycles} cycles, band {h.last().controls['band']} "
              f"code {h.last().code}")


# CALIBRATION FAILURE AND BAND ORDER
@cocotb.test()
async def band_gap(dut):
    """A target in a gap between two bands gives cal_fail and no lock (R3)."""
    parameters = load()
    band = band_near(parameters, 1)
    target = target_hz(parameters, 1)
    bands = parameters["ring"]["bands"]
    below = 0.99 * target / bands[band]["f_code1023_hz"]
    above = 1.01 * target / bands[band + 1]["f_code0_hz"]
    for index, row in enumerate(bands):
        for key in ("f_code0_hz", "f_code512_hz", "f_code1023_hz"):
            row[key] *= below if index <= band else above
    check(parameter_file.band_for_target(parameters, target) is None, "band gap: a band reaches the target")

    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await h.write(MODE, 1)
    await h.write(CONTROL, CAL_START)
    await h.run_until(lambda harness: harness.dut.search_fail.value == 1, 8000, "cal_fail")
    await h.run(1000)
    status = await h.status()
    check(status["cal_fail"] == 1 and status["busy"] == 0, f"band gap: status {status}")
    check(all(r.lock == 0 and r.controls["pfd_en"] == 0 for r in h.history), "band gap: lock or pump on")
    report(h, f"band gap: cal_fail after {h.cycle} cycles")


@cocotb.test()
async def bands_out_of_order(dut):
    """Band 4 slower than band 3 on a die, target inside band 3 alone (R13)."""
    base = load()
    parameters = centred(base, 1, 3, 1.06)
    bands = parameters["ring"]["bands"]
    for key in ("f_code0_hz", "f_code512_hz", "f_code1023_hz"):
        bands[4][key] = bands[3][key] * 0.93
    target = target_hz(parameters, 1)
    reaching = [band for band in range(8) if parameter_file.code_for_frequency(parameters, band, target) is not None]
    check(reaching == [3], f"out of order: bands {reaching} reach the target, not band 3 alone")

    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    cycles = await calibrate(h, 1, limit=12000)
    await h.run(256)
    check_locked(h, 1, "out-of-order bands")
    check(h.last().controls["band"] == 3, f"out-of-order bands: locked in band {h.last().controls['band']}")
    report(h, f"out-of-order bands: lock after {cycles} cycles in band 3 code {h.last().code}")


@cocotb.test()
async def bands_nearly_equal(dut):
    """Band 4 a little slower than band 3 at mid code, target between them (R13)."""
    base = load()
    parameters = centred(base, 1, 3, 1.02)
    bands = parameters["ring"]["bands"]
    for key in ("f_code0_hz", "f_code512_hz", "f_code1023_hz"):
        bands[4][key] = bands[3][key] * 0.99

    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    cycles = await calibrate(h, 1)
    await h.run(256)
    check_locked(h, 1, "nearly equal bands")
    report(h, f"nearly equal bands: lock after {cycles} cycles in band {h.last().controls['band']} "
              f"code {h.last().code}")


# RAIL IN LOCK
@cocotb.test()
async def rail_band_step(dut):
    """The ring slows in lock until the code reaches 1023, and the band steps up (case 11)."""
    base = load()
    band = band_near(base, 1)
    parameters = centred(base, 1, band, 1.07)
    code = round(parameter_file.code_for_frequency(parameters, band, target_hz(parameters, 1)))
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await start_at(h, 1, band, code)
    await h.write(BAND, band)
    await h.write(CODE, code)
    await h.run(256)
    check_locked(h, 1, "before the drift")

    # drift down by 0.002 % a cycle until the code reaches the rail
    step = 1 - 2e-5
    rows = h.plant.p["ring"]["bands"]

    def drift():
        for row in rows:
            for key in ("f_code0_hz", "f_code512_hz", "f_code1023_hz"):
                row[key] *= step

    for _ in range(4000):
        drift()
        await h.run(1)
        if h.last().code == 1023 or h.last().controls["band"] != band:
            break
    check(h.last().code == 1023, f"rail: the code stopped at {h.last().code}")
    rail_cycle = h.cycle
    await h.run_until(lambda harness: harness.last().lock == 1, CALIBRATION_LIMIT, "lock after the band step")
    await h.run(256)
    check_locked(h, 1, "after the band step")
    check(h.last().controls["band"] == band + 1, f"rail: band {h.last().controls['band']}, not {band + 1}")

    after = [r for r in h.history if r.cycle > rail_cycle]
    off = first(after, lambda r: r.controls["pfd_en"] == 0, "pump off after the rail")
    closed = first(after, lambda r: r.controls["hold"] == 1, "hold closed after the rail")
    check(off <= rail_cycle + 3 and closed <= rail_cycle + 3, "rail: the loop was not opened at once")
    settle = [r for r in after if r.controls["hold"] and r.controls["div_rst"]]
    check(len(settle) >= 1024 and len({(r.code, r.controls["band"]) for r in settle}) == 1,
          "rail: band and code did not stay put while vf settled")
    report(h, f"rail: band {band} to {band + 1}, relocked at code {h.last().code} "
              f"{h.cycle - rail_cycle} cycles after the rail")


# STANDBY
async def standby_cycle(h, mode, cycles_asleep=1250):
    """Lock, standby for some cycles, exit, relock. Returns the records from the exit on."""
    band, code = lock_point(h.parameters, mode)
    await start_at(h, mode, band, code)
    await h.run(256)
    check_locked(h, mode, "before standby")
    entry = h.cycle
    entry_code = h.last().code
    await h.write(CONTROL, STANDBY)
    await h.run(cycles_asleep)

    records = [r for r in h.history if r.cycle > entry]
    stop = first(records, lambda r: r.controls["pfd_en"] == 0, "pump off")
    closed = first(records, lambda r: r.controls["hold"] == 1, "hold closed")
    asleep = first(records, lambda r: r.controls["sleep"] == 1, "sleep")
    gated = first(records, lambda r: r.gate == 0, "clock gated")
    check(stop <= closed < asleep < gated, f"standby entry order: pump {stop}, hold {closed}, "
                                           f"sleep {asleep}, gate {gated}")
    frozen = [r.code for r in records if r.cycle > stop]
    check(set(frozen) == {frozen[0]}, "standby: the code moved after the pump stopped")
    last = h.last()
    check(last.controls["az_en"] == 0 and last.controls["pd"] == 0 and last.lock == 0
          and last.controls["div_rst"] == 1, f"standby: controls {last.controls}, lock {last.lock}")
    status = await h.status()
    check(status["asleep"] == 1, "standby: status does not show asleep")
    lsb = parameter_file.lsb_v(h.parameters)
    held = abs(last.outcome["vf_v"] - last.outcome["vdac_v"]) / lsb
    check(held < 1, f"standby: vf {held:.2f} LSB from vdac")

    exit_cycle = h.cycle
    await h.write(CONTROL, 0)
    relock = await h.run_until(lambda harness: harness.last().lock == 1, RELOCK_LIMIT, "relock")
    await h.run(256)
    check_locked(h, mode, "after standby")

    records = [r for r in h.history if r.cycle >= exit_cycle]
    awake = first(records, lambda r: r.controls["sleep"] == 0, "wake")
    opened = first(records, lambda r: r.controls["hold"] == 0, "hold open")
    released = first(records, lambda r: r.controls["div_rst"] == 0, "divider release")
    pumping = first(records, lambda r: r.controls["pfd_en"] == 1, "pump on")
    zeroed = [r for r in records if awake <= r.cycle < opened and r.controls["az_en"] == 1]
    check(awake < opened and released == opened and pumping >= opened and len(zeroed) >= 2,
          f"standby exit order: wake {awake}, auto-zero {len(zeroed)} cycles, hold open {opened}, "
          f"divider {released}, pump {pumping}")
    settled = len(records)
    for record in reversed(records):
        error = record.outcome["phase_error_s"]
        if error is None or abs(error) > 10e-12:
            break
        settled -= 1
    report(h, f"standby N = {DIVIDE[mode]}: code {entry_code} kept, lock flag {relock * h.tref_ps / 1e6:.2f} us "
              f"and phase error within 10 ps {settled * h.tref_ps / 1e6:.2f} us after the exit write")
    return [r for r in records if r.cycle >= pumping]


async def lock_rise_run(h, path, write_cycle=None):
    """Starts the path and runs to the cycle whose edge first raises lock, and returns
    that cycle. With write_cycle, a standby write is taken on that cycle's edge."""
    if path == "presets":
        h.fb_source = steady_fb(4000)
        h.q1_source = alternating
        h.q2_source = alternating
        await h.start(bypass=True, presets={"preset_code": 600, "gear": 0, "start": 4})
    else:
        band, code = lock_point(h.parameters, 1)
        await h.start()
        await h.write(LOCK_WINDOW, noise_window(h.parameters))
        await h.write(BAND, 0x8 | band)
        await h.write(CODE, 0x400 | code)
        await h.write(MODE, 1)
        await h.write(CONTROL, CAL_START)
    for _ in range(CALIBRATION_LIMIT):
        if h.cycle == write_cycle:
            await h.write(CONTROL, STANDBY)
        else:
            await h.run(1)
        if write_cycle is None and h.last().lock == 1:
            return h.last().cycle
        if write_cycle is not None and h.cycle > write_cycle + 8:
            return None
    raise BenchError(f"{path} path: lock did not rise within {CALIBRATION_LIMIT} cycles")


@cocotb.test()
@cocotb.parametrize(path=["calibrated", "presets"])
async def standby_at_first_lock(dut, path):
    """A standby request taken on the edge that closes the first good lock window must not
    raise lock."""
    parameters = load()
    reference = Harness(dut, parameters, vf=0.0)
    rise = await lock_rise_run(reference, path)
    codes = [r.code for r in reference.history]

    # The same start again, with the standby write taken one edge before the
    # window closes, so that the sequencer takes the request on the closing edge.
    h = Harness(dut, parameters, vf=0.0)
    await lock_rise_run(h, path, write_cycle=rise - 1)
    records = h.history
    check([r.code for r in records[:rise + 1]] == codes[:rise + 1],
          f"standby at first lock, {path}: the second start did not repeat the first")
    check(records[rise - 1].state == "TRACK" and records[rise].state == "FREEZE",
          f"standby at first lock, {path}: the request was not taken on edge {rise}")
    risen = [r.cycle for r in records[rise:] if r.lock == 1]
    check(not risen, f"standby at first lock, {path}: lock high in cycles {risen}, "
                     f"the request was taken in cycle {rise}")
    await h.run(8)
    check(h.last().controls["sleep"] == 1 and all(r.lock == 0 for r in h.history[rise:]),
          f"standby at first lock, {path}: not asleep with lock low")

    exit_cycle = h.cycle
    await h.write(CONTROL, 0)
    await h.run_until(lambda harness: harness.last().lock == 1, RELOCK_LIMIT, "relock")
    report(h, f"standby at first lock, {path}: window closed on edge {rise}, lock stayed low, "
              f"relock {h.cycle - exit_cycle} cycles after the exit write")


@cocotb.test()
@cocotb.parametrize(mode=[0, 1, 2])
async def standby(dut, mode):
    """Standby entry and exit in each mode, with relock (R10, R11, case 12)."""
    h = Harness(dut, load(), vf=0.0)
    await h.start()
    await standby_cycle(h, mode)


@cocotb.test()
async def gears_after_standby(dut):
    """The geared acquisition after standby exit: 32 cycles each of 32 to 2 LSB (R7)."""
    h = Harness(dut, load(), vf=0.0)
    await h.start()
    records = await standby_cycle(h, 1)
    counting = [r for r in records if r.controls["pfd_en"] == 1]
    locked = first(counting, lambda r: r.lock == 1, "lock")
    check_gears([r for r in counting if r.cycle <= locked], "gears after standby")


@cocotb.test()
async def power_down(dut):
    """pd comes with sleep, and the exit settles vf again before the gears."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    band, code = lock_point(parameters, 1)
    await start_at(h, 1, band, code)
    await h.run(256)
    entry = h.cycle
    await h.write(CONTROL, POWER_DOWN)
    await h.run(500)
    check(h.last().controls["pd"] == 1 and h.last().controls["sleep"] == 1, "power down: pd or sleep low")
    exit_cycle = h.cycle
    await h.write(CONTROL, 0)
    await h.run_until(lambda harness: harness.last().lock == 1, 4000, "lock after power down")
    await h.run(256)
    check_locked(h, 1, "after power down")
    records = [r for r in h.history if r.cycle >= exit_cycle]
    held = [r for r in records if r.controls["sleep"] == 0 and r.controls["hold"] == 1]
    check(len(held) >= 1024, f"power down: hold closed for {len(held)} cycles after wake, not 1024")
    report(h, f"power down: {h.cycle - exit_cycle} cycles from exit to lock, entry at cycle {entry}")


async def locked_and_trimmed(h, mode=1):
    """Lock from the override registers, and the duty search ended."""
    band, code = lock_point(h.parameters, mode)
    await start_at(h, mode, band, code)
    await h.run(256)
    check(h.dut.duty_busy.value == 0, "the duty search did not end within 256 cycles of lock")
    check_locked(h, mode, "before the request")


@cocotb.test()
@cocotb.parametrize(edge=["close", "power_off", "asleep"], cycles=[1, 2, 3])
async def power_down_pulse(dut, edge, cycles):
    """A short power-down request in standby entry: every pd pulse, however short, must be
    followed by the settling of vf on the exit, and vf must end within 1 LSB of vdac."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await locked_and_trimmed(h)

    # The standby write is taken on edge W and the request in TRACK on W + 1.
    # hold closes on W + 3 and sleep rises on W + 4, the power-off edge. The
    # pulse's first write is taken one edge before the sequencer sees it.
    written = h.cycle
    await h.write(CONTROL, STANDBY)
    await h.run({"close": 1, "power_off": 2, "asleep": 3}[edge])
    for _ in range(cycles):
        await h.write(CONTROL, STANDBY | POWER_DOWN)
    exit_cycle = h.cycle
    await h.write(CONTROL, 0)
    await h.run_until(lambda harness: harness.last().lock == 1, 4000, "lock after the exit")
    await h.run(256)
    check_locked(h, 1, "after the pulse")

    records = [r for r in h.history if r.cycle > written]
    frozen = h.history[first(records, lambda r: r.state == "FREEZE", "standby entry")]
    asleep = first(records, lambda r: r.controls["sleep"] == 1, "sleep")
    check(asleep == written + 4, f"power-down pulse: sleep rose in cycle {asleep}, not {written + 4}")
    pulse = sum(1 for r in records if r.controls["pd"] == 1)
    wanted = cycles - 1 if edge == "close" else cycles
    check(pulse == wanted, f"power-down pulse: pd high for {pulse} cycles, not {wanted}")

    after = [r for r in records if r.cycle > exit_cycle]
    awake = first(after, lambda r: r.controls["sleep"] == 0, "wake")
    opened = first(after, lambda r: r.cycle > awake and r.controls["hold"] == 0, "hold open")
    held = opened - awake
    settled = sum(1 for r in after if r.cycle < opened and r.state == "SETTLE")
    settle = await h.read(SETTLE)
    check((settled >= settle) == (pulse > 0) and (settled == 0) == (pulse == 0),
          f"power-down pulse: {settled} cycles in SETTLE after the wake with pd high for {pulse} cycles")
    # After a pd pulse vf must have settled on vdac. Without one the DAC stayed on,
    # and hold can only have drawn vf toward vdac.
    last_held = h.history[opened - 1]
    lsb = parameter_file.lsb_v(parameters)
    error = (last_held.outcome["vf_v"] - last_held.outcome["vdac_v"]) / lsb
    entry_error = (frozen.outcome["vf_v"] - frozen.outcome["vdac_v"]) / lsb
    bound = 1.0 if pulse else abs(entry_error) + 1.0
    check(abs(error) < bound, f"power-down pulse: vf {error:+.2f} LSB from vdac when hold opened, "
                              f"{entry_error:+.2f} at the entry")
    check(last_held.code == frozen.code,
          f"power-down pulse: code {last_held.code} when hold opened, {frozen.code} at the entry")
    report(h, f"power-down pulse from the {edge} edge, {cycles} cycles: pd high {pulse} cycles, "
              f"{settled} cycles in SETTLE, vf {error:+.2f} LSB from vdac when hold opened, "
              f"{entry_error:+.2f} at the entry")


# LOSS OF REFERENCE AND OF LOCK
@cocotb.test()
async def reference_lost(dut):
    """The reference stops for 1 us while fb runs on: loss of lock, then relock."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    band, code = lock_point(parameters, 1)
    await start_at(h, 1, band, code)
    await h.run(256)
    check_locked(h, 1, "before the reference loss")
    await h.lose_reference(250)
    resumed = h.cycle

    await h.run_until(lambda harness: harness.last().lock == 0, 400, "loss of lock after the reference returns")
    await h.run(2)
    status = await h.status()
    check(status["lost"] == 1, "reference lost: no loss-of-lock flag")
    await h.run_until(lambda harness: harness.last().lock == 1, RELOCK_LIMIT, "relock")
    await h.run(256)
    check_locked(h, 1, "after the reference returned")
    report(h, f"reference lost: relock {h.cycle - resumed - 256} cycles after it returned")


def steady_fb(period_ps, delays=(0,)):
    """fb source with an edge every period_ps from the next rising ref edge on, edge k moved by
    delays[k mod n]."""
    state = {"index": 0, "edge": None}

    def source(cycle, t0):
        if state["edge"] is None:
            state["edge"] = t0 + 4000
        edges = []
        while state["edge"] < t0 + 8000:
            edges.append(round(state["edge"]) + delays[state["index"] % len(delays)])
            state["edge"] += period_ps
            state["index"] += 1
        return edges
    return source


def alternating(cycle):
    return cycle % 2


async def synthetic_lock(h):
    """Presets path with the comparator alternating and fb on the reference, until lock."""
    await h.start(bypass=True, presets={"preset_code": 600, "gear": 0, "start": 4})
    h.q1_source = alternating
    h.q2_source = alternating
    return await h.run_until(lambda harness: harness.last().lock == 1, 600, "lock")


@cocotb.test()
async def frequency_error(dut):
    """fb 1 % fast with the code held must raise loss of lock (R5)."""
    h = Harness(dut, load())
    h.fb_source = steady_fb(4000)
    await synthetic_lock(h)
    await h.run(256)
    check(all(r.lock for r in h.history[-256:]), "frequency error: lock did not hold on a clean fb")
    h.fb_source = steady_fb(4000 / 1.01)
    changed = h.cycle
    await h.run_until(lambda harness: harness.last().lock == 0, 1024, "loss of lock at a 1 % error")
    await h.run(2)
    status = await h.status()
    check(status["lost"] == 1, "frequency error: no loss-of-lock flag")
    report(h, f"frequency error: lock lost {h.cycle - changed} cycles after fb went 1 % fast")


@cocotb.test()
async def gray_count(dut):
    """fb = ref + delta, delta alternating -2, 0 and +2 ps over 10,000 cycles: lock holds (R5)."""
    h = Harness(dut, load())
    h.keep_history = True
    h.fb_source = steady_fb(4000, delays=(-2, 0, 2))
    await synthetic_lock(h)
    locked_at = h.cycle
    h.keep_history = False
    dropped = 0
    for _ in range(10000):
        await h.run(1)
        if h.dut.lock.value != 1:
            dropped += 1
    check(dropped == 0, f"gray count: lock low in {dropped} of 10,000 cycles")
    status = await h.status()
    check(status["lost"] == 0, "gray count: loss of lock flagged")
    report(h, f"gray count: lock from cycle {locked_at}, held over 10,000 cycles")


@cocotb.test()
@cocotb.parametrize(seed=[1, 2, 3, 4])
async def comparator_noise(dut, seed):
    """Comparator offset and noise of the parameter file, lock asserted and held (R14)."""
    parameters = load()
    h = Harness(dut, parameters, seed=seed, vf=0.0, noise=True)
    await h.start()
    band, code = lock_point(parameters, 1)
    await start_at(h, 1, band, code)
    locked_at = h.cycle
    await h.run(5000)
    records = h.history[locked_at:]
    dropped = sum(1 for r in records if r.lock == 0)
    codes = [r.code for r in records]
    check(dropped == 0, f"comparator noise, seed {seed}: lock low in {dropped} of {len(records)} cycles")
    status = await h.status()
    check(status["lost"] == 0, f"comparator noise, seed {seed}: loss of lock flagged")
    lsb = parameter_file.lsb_v(parameters)
    report(h, f"comparator noise {parameters['comparator']['noise_v_rms'] / lsb:.2f} LSB rms, offset "
              f"{parameters['comparator']['offset_v'][seed - 1] / lsb:.1f} LSB (seed {seed}), window "
              f"±{noise_window(parameters)}: lock held over {len(records)} cycles, code {min(codes)} to {max(codes)}")


# DUTY TRIM
async def duty_search(dut, offset_pct):
    """Lock, let the duty search run, and return its trial codes and result."""
    parameters = load()
    if offset_pct is not None:
        parameters["duty"]["offset_pct"] = [offset_pct]
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    band, code = lock_point(parameters, 1)
    await start_at(h, 1, band, code)
    began = h.cycle
    await h.run_until(lambda harness: harness.dut.duty_busy.value == 1, 100, "duty search start")
    await h.run_until(lambda harness: harness.dut.duty_busy.value == 0, 400, "duty search end")
    await h.run(4)
    records = [r for r in h.history if r.cycle >= began]

    # Each trial holds auto-zero off for the step time, then auto-zeroes twice
    # before its decision.
    runs = []
    for record in records:
        key = (record.controls["az_en"], record.controls["trim"])
        if runs and runs[-1][0] == key:
            runs[-1][1] += 1
        else:
            runs.append([key, 1])
    while runs and runs[0][0][0] == 1:
        runs.pop(0)
    trials = []
    for index, ((az_en, trim), length) in enumerate(runs):
        if az_en == 0:
            zeroing = runs[index + 1][1] if index + 1 < len(runs) and runs[index + 1][0] == (1, trim) else 0
            check(length >= 36 and zeroing >= 2,
                  f"duty trial {trim}: {length} cycles without auto-zero, then {zeroing} with")
            trials.append(trim)
    final = h.last().controls["trim"]
    duty = [value + (offset_pct or 0.0) for value in parameters["duty"]["duty_pct_by_trim"]]
    return h, trials, final, duty


@cocotb.test()
async def duty_trim_low_end(dut):
    """Duty above 50 % at every code: the search ends at trim 0."""
    h, codes, final, duty = await duty_search(dut, 15.0)
    check(codes == [16, 8, 4, 2, 1] and final == 0, f"duty low end: trials {codes}, result {final}")
    report(h, f"duty low end: trials {codes}")


@cocotb.test()
async def duty_trim_high_end(dut):
    """Duty below 50 % at every code: the search ends at trim 31."""
    h, codes, final, duty = await duty_search(dut, -15.0)
    check(codes == [16, 24, 28, 30, 31] and final == 31, f"duty high end: trials {codes}, result {final}")
    report(h, f"duty high end: trials {codes}")


@cocotb.test()
async def duty_trim_middle(dut):
    """Duty of the parameter file: the result straddles 50 % with its upper neighbour."""
    h, codes, final, duty = await duty_search(dut, None)
    steps = max(abs(b - a) for a, b in zip(duty, duty[1:]))
    check(abs(duty[final] - 50) <= steps, f"duty middle: trim {final} gives {duty[final]:.2f} %")
    report(h, f"duty middle: trials {codes}, trim {final} at {duty[final]:.2f} %")


# REGISTERS
RESETS = {MODE: 1, BAND: 3, CODE: 512, TRIM: 16, GEAR: 5, LOCK_COUNT: 128, LOCK_WINDOW: 2,
          DUTY_STEP: 36, SETTLE: 1024, CONTROL: 0}


@cocotb.test()
async def bad_writes(dut):
    """Writes out of range, to unused or read-only addresses, or while busy are refused whole."""
    h = Harness(dut, load(), vf=0.0)
    await h.start()
    for address, value in RESETS.items():
        read = await h.read(address)
        check(read == value, f"register {address:#x} resets to {read}, not {value}")

    refused = [(MODE, 3), (MODE, 0x11), (BAND, 0x13), (CODE, 0x800), (TRIM, 0x40), (GEAR, 6),
               (GEAR, 0x8), (LOCK_COUNT, 15), (LOCK_COUNT, 0x400), (LOCK_WINDOW, 0),
               (LOCK_WINDOW, 9), (DUTY_STEP, 7), (DUTY_STEP, 0x100), (SETTLE, 15),
               (SETTLE, 0x1000), (CONTROL, 0x10), (STATUS, 0), (CODE_STATUS, 0), (0xF, 1)]
    for address, value in refused:
        before = [await h.read(a) for a in range(0xF)]
        await h.write(address, value)
        after = [await h.read(a) for a in range(0xF) if a not in (STATUS, CODE_STATUS)]
        check(after == [v for a, v in enumerate(before) if a not in (STATUS, CODE_STATUS)],
              f"write of {value:#x} to {address:#x} changed a register")
        status = await h.status()
        check(status["refused"] == 1, f"write of {value:#x} to {address:#x} was not flagged")
        await h.write(CONTROL, CLEAR)
        check((await h.status())["refused"] == 0, "the refused flag did not clear")

    accepted = [(MODE, 2), (GEAR, 4), (LOCK_COUNT, 16), (LOCK_WINDOW, 7), (DUTY_STEP, 8),
                (SETTLE, 4095), (PUMP_N12, 0xFFFF), (PUMP_N16, 0x1234), (TRIM, 0x3F)]
    for address, value in accepted:
        await h.write(address, value)
        read = await h.read(address)
        check(read == value and (await h.status())["refused"] == 0,
              f"write of {value:#x} to {address:#x} reads {read:#x}")

    # A start while calibrating is refused, and the standby bit beside it stays clear.
    await h.write(PUMP_N12, 0x5555)
    await h.write(PUMP_N16, 0x5555)
    await h.write(TRIM, 0x10)
    await h.write(CONTROL, CAL_START)
    await h.run(10)
    await h.write(CONTROL, CAL_START | STANDBY)
    control = await h.read(CONTROL)
    status = await h.status()
    check(status["refused"] == 1 and control == 0 and status["busy"] == 1,
          f"start while calibrating: control {control:#x}, status {status}")
    report(h, f"bad writes: {len(refused) + 1} refused, {len(accepted)} taken")


@cocotb.test()
async def pump_table(dut):
    """icp follows the pump registers for the calibrated mode and band."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    band, code = lock_point(parameters, 2)
    await h.write(PUMP_N16, 3 << (2 * band))
    await h.write(BAND, 0x8 | band)
    await h.write(CODE, 0x400 | code)
    await h.write(MODE, 2)
    await h.write(CONTROL, CAL_START)
    await h.run(4)
    check(h.last().controls["icp"] == 3 and h.last().controls["sel"] == 2,
          f"pump table: icp {h.last().controls['icp']} sel {h.last().controls['sel']}")
    await h.write(PUMP_N16, 2 << (2 * band))
    await h.run(1)
    check(h.last().controls["icp"] == 2, "pump table: icp did not follow the register")
    await h.write(MODE, 0)
    await h.run(1)
    check(h.last().controls["sel"] == 2, "pump table: a mode write moved sel before a calibration start")


# CALIBRATION STARTS AND STANDBY REQUESTS
def tracking(record):
    return record.state == "TRACK" and record.controls["pfd_en"] == 1 and record.controls["hold"] == 0


async def check_refused(h, what, control):
    """The last write was refused whole and flagged, and CONTROL still reads control."""
    status = await h.status()
    read = await h.read(CONTROL)
    check(status["refused"] == 1 and read == control,
          f"{what}: refused flag {status['refused']}, CONTROL reads {read:#x}, not {control:#x}")
    return status


def search_ends_on_next_edge(h):
    """The duty search takes its last decision on the coming edge."""
    duty = h.dut.duty
    return (duty.busy.value == 1 and duty.az_wait.value == 0 and duty.bit_index.value == 0
            and h.dut.az_ready.value == 1)


@cocotb.test()
@cocotb.parametrize(moment=["first", "middle", "last", "after"])
async def cal_start_in_duty_search(dut, moment):
    """A calibration start is refused from the edge that starts the duty search to the edge
    that ends it, and taken on the edge after."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    band, code = lock_point(parameters, 1)
    await start_at(h, 1, band, code)

    # The edge after lock rises starts the search, and a write taken on it is the first refused.
    if moment == "middle":
        await h.run_until(lambda harness: harness.dut.duty_busy.value == 1, 4, "duty search start")
        await h.run(60)
    elif moment in ("last", "after"):
        await h.run_until(search_ends_on_next_edge, 400, "the last decision of the duty search")
        if moment == "after":
            await h.run(1)
    written = h.cycle
    before = h.dut.duty_busy.value == 1
    await h.write(CONTROL, CAL_START)
    started = h.dut.sequencer.duty_start.value == 1
    context = {"first": not before and started and h.history[written - 1].lock == 1
                        and h.history[written - 2].lock == 0,
               "middle": before, "last": before, "after": not before and h.history[written - 1].lock == 1}
    check(context[moment], f"start in the duty search ({moment}): the write missed its moment")

    if moment != "after":
        status = await check_refused(h, f"start in the duty search ({moment})", 0)
        await h.run_until(lambda harness: harness.dut.duty_busy.value == 0, 400, "duty search end")
        await h.run(256)
        records = [r for r in h.history if r.cycle >= written]
        check(all(tracking(r) for r in records), f"start in the duty search ({moment}): the loop left tracking")
        check(all(r.lock == 1 for r in records), f"start in the duty search ({moment}): lock dropped")
        check_locked(h, 1, f"after the refused start ({moment})")
        report(h, f"start in the duty search ({moment}): refused and flagged in cycle {written}, "
                  f"lock held, trim {h.last().controls['trim']}")
    else:
        await h.run(1)
        status = await h.status()
        check(status["refused"] == 0 and status["busy"] == 1,
              f"start after the duty search: status {status}")
        await h.run(1)
        check(h.last().state == "CALIBRATE", f"start after the duty search: {h.last().state}, not CALIBRATE")
        cycles = await h.run_until(lambda harness: harness.last().lock == 1, CALIBRATION_LIMIT, "lock")
        await h.run(256)
        check_locked(h, 1, "after the second calibration")
        report(h, f"start after the duty search: taken in cycle {written}, lock {cycles} cycles later")


@cocotb.test()
@cocotb.parametrize(moment=["entry", "asleep", "power_down", "wake"])
async def cal_start_in_standby(dut, moment):
    """A calibration start is refused from the edge that takes a standby or power-down
    request until the exit has ended, and the standby goes on untouched."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await locked_and_trimmed(h)

    request = POWER_DOWN if moment == "power_down" else STANDBY
    entered = h.cycle
    await h.write(CONTROL, request)
    if moment != "entry":
        await h.run_until(lambda harness: harness.last().gate == 0, 8, "clock gated")
    if moment == "wake":
        await h.write(CONTROL, 0)
        await h.run(2)
        request = 0
    written = h.cycle
    await h.write(CONTROL, CAL_START)
    await check_refused(h, f"start in standby ({moment})", request)
    if moment != "wake":
        await h.run(20)
        last = h.last()
        check(last.controls["sleep"] == 1 and last.controls["pd"] == int(request == POWER_DOWN)
              and last.gate == 0, f"start in standby ({moment}): controls {last.controls}")
        await h.write(CONTROL, 0)

    relock = await h.run_until(lambda harness: harness.last().lock == 1, 4000, "relock")
    await h.run(256)
    check_locked(h, 1, f"after the refused start ({moment})")
    records = [r for r in h.history if r.cycle >= entered]
    check(not any(r.state == "CALIBRATE" for r in records), f"start in standby ({moment}): a calibration ran")
    entry_code = h.history[first(records, lambda r: r.state == "FREEZE", "standby entry")].code
    opened = first([r for r in records if r.cycle > written], lambda r: r.controls["hold"] == 0, "hold open")
    check(h.history[opened].code == entry_code,
          f"start in standby ({moment}): acquisition from code {h.history[opened].code}, not {entry_code}")
    report(h, f"start in standby ({moment}): refused and flagged in cycle {written}, "
              f"relock {relock} cycles later")


@cocotb.test()
@cocotb.parametrize(request=["standby", "power_down"])
async def standby_before_calibration(dut, request):
    """A standby request before any calibration puts the analog to sleep from idle, and the
    exit returns to idle with the pump off and the divider held."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await h.run(20)
    bits = POWER_DOWN if request == "power_down" else STANDBY
    entered = h.cycle
    await h.write(CONTROL, bits)
    await h.run(8)

    records = [r for r in h.history if r.cycle > entered]
    closed = first(records, lambda r: r.controls["hold"] == 1, "hold closed")
    asleep = first(records, lambda r: r.controls["sleep"] == 1, "sleep")
    gated = first(records, lambda r: r.gate == 0, "clock gated")
    check(closed < asleep < gated, f"idle standby entry order: hold {closed}, sleep {asleep}, gate {gated}")
    last = h.last()
    check(last.controls["pd"] == int(request == "power_down") and last.controls["div_rst"] == 1
          and last.controls["az_en"] == 0 and last.code == 512, f"idle standby: controls {last.controls}")
    status = await h.status()
    check(status["asleep"] == 1 and status["busy"] == 0 and status["refused"] == 0,
          f"idle standby: status {status}")

    await h.write(CONTROL, CAL_START)
    await check_refused(h, "start in idle standby", bits)
    await h.run(4)
    check(h.last().controls["sleep"] == 1, "idle standby: the refused start woke the analog")

    exit_cycle = h.cycle
    await h.write(CONTROL, CLEAR)
    await h.run(64)
    records = [r for r in h.history if r.cycle > exit_cycle]
    awake = first(records, lambda r: r.controls["sleep"] == 0, "wake")
    opened = first(records, lambda r: r.controls["hold"] == 0, "hold open")
    zeroed = [r for r in records if awake <= r.cycle < opened and r.controls["az_en"] == 1]
    check(awake < opened and len(zeroed) >= 2,
          f"idle standby exit: wake {awake}, auto-zero {len(zeroed)} cycles, hold open {opened}")
    check(all(r.controls["pfd_en"] == 0 and r.controls["div_rst"] == 1 and r.lock == 0 for r in records),
          "idle standby exit: pump on, divider released or lock")
    check(h.last().state == "IDLE" and not any(r.state in ("SETTLE", "ALIGN", "TRACK") for r in records),
          f"idle standby exit: ended in {h.last().state}")
    status = await h.status()
    check(status["asleep"] == 0 and status["busy"] == 0 and status["refused"] == 0,
          f"idle standby exit: status {status}")

    band, code = lock_point(parameters, 1)
    cycles = await start_at(h, 1, band, code)
    await h.run(256)
    check_locked(h, 1, "calibration after the idle standby")
    report(h, f"{request} before calibration: asleep {asleep - entered} cycles after the write, "
              f"hold open {opened - exit_cycle} cycles after the exit write, lock {cycles} cycles after the start")


@cocotb.test()
@cocotb.parametrize(path=["calibrated", "presets"])
async def standby_before_tracking(dut, path):
    """A standby request written before tracking waits, with the analog awake, and is taken on
    the first edge in tracking before lock. A duty search still due runs after the relock."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    if path == "presets":
        h.fb_source = steady_fb(4000)
        h.q1_source = alternating
        h.q2_source = alternating
        await h.start(bypass=True, presets={"preset_code": 600, "gear": 0, "start": 40})
        limit = 60
    else:
        band, code = lock_point(parameters, 1)
        await h.start()
        await h.write(LOCK_WINDOW, noise_window(parameters))
        await h.write(BAND, 0x8 | band)
        await h.write(CODE, 0x400 | code)
        await h.write(MODE, 1)
        await h.write(CONTROL, CAL_START)
        await h.run_until(lambda harness: harness.last().state == "SETTLE", 40, "settling")
        await h.run(100)
        limit = 1100
    written = h.cycle
    waiting = h.last().state
    await h.write(CONTROL, STANDBY)
    if path == "calibrated":
        status = await h.status()
        check(status["busy"] == 1 and status["asleep"] == 0 and status["refused"] == 0,
              f"standby before tracking, {path}: status {status} after the write")
    await h.run_until(lambda harness: harness.last().state == "FREEZE", limit, "standby entry")
    records = [r for r in h.history if r.cycle >= written]
    taken = records[-1].cycle
    check(h.history[taken - 1].state == "TRACK" and h.history[taken - 2].state != "TRACK",
          f"standby before tracking, {path}: taken after {h.history[taken - 1].state}, "
          f"{h.history[taken - 2].state}, not on the first edge in tracking")
    check(all(r.controls["sleep"] == 0 for r in records[:-1]),
          f"standby before tracking, {path}: the analog slept before tracking")
    await h.run(8)
    check(h.last().controls["sleep"] == 1 and all(r.lock == 0 for r in h.history if r.cycle >= written),
          f"standby before tracking, {path}: not asleep with lock low")

    exit_cycle = h.cycle
    await h.write(CONTROL, 0)
    relock = await h.run_until(lambda harness: harness.last().lock == 1, RELOCK_LIMIT, "relock")
    if path == "calibrated":
        await h.run_until(lambda harness: harness.dut.duty_busy.value == 1, 4, "duty search after the relock")
        await h.run_until(lambda harness: harness.dut.duty_busy.value == 0, 400, "duty search end")
        await h.run(256)
        check_locked(h, 1, "standby before tracking")
    report(h, f"standby before tracking, {path}: written in {waiting}, taken {taken - written} cycles later "
              f"on the first edge in tracking, relock {relock} cycles after the exit write")


@cocotb.test()
async def cal_start_before_calibration(dut):
    """Before any calibration a plain start is taken, and a start that also requests standby
    or power-down is refused. The same write is refused in tracking."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await h.write(LOCK_WINDOW, noise_window(parameters))
    await h.run(20)
    for bits in (CAL_START | STANDBY, CAL_START | POWER_DOWN, CAL_START | STANDBY | POWER_DOWN):
        await h.write(CONTROL, bits)
        await check_refused(h, f"start with {bits:#x} before calibration", 0)
        await h.run(16)
        check(all(r.state == "IDLE" and r.controls["sleep"] == 0 for r in h.history[-17:]),
              f"start with {bits:#x} before calibration: the sequencer moved")
        await h.write(CONTROL, CLEAR)

    await h.write(CONTROL, CAL_START | CLEAR)
    await h.run(1)
    status = await h.status()
    check(status["refused"] == 0 and status["busy"] == 1, f"start before calibration: status {status}")
    cycles = await h.run_until(lambda harness: harness.last().lock == 1, CALIBRATION_LIMIT,
                               "lock after calibration")
    await h.run(256)
    check_locked(h, 1, "start before calibration")

    written = h.cycle
    await h.write(CONTROL, CAL_START | STANDBY)
    await check_refused(h, "start with standby in tracking", 0)
    await h.run(64)
    check(all(r.lock == 1 and tracking(r) for r in h.history if r.cycle >= written),
          "start with standby in tracking: the loop left tracking")
    report(h, f"start before calibration: 3 conflicting starts refused, lock {cycles} cycles after the start")


# RESET AND COUNTING
@cocotb.test()
async def reset_in_acquisition(dut):
    """A reset during the gears returns every output to its reset value, then calibration locks."""
    parameters = load()
    h = Harness(dut, parameters, vf=0.0)
    await h.start()
    await h.write(MODE, 0)
    await h.write(CONTROL, CAL_START)
    await h.run_until(lambda harness: harness.last().gear == 3, CALIBRATION_LIMIT, "gear 3")
    await h.reset(2)
    await h.run(1)
    r = h.history[-2]
    check(r.code == 512 and r.controls["band"] == 3 and r.controls["pfd_en"] == 0 and r.controls["hold"] == 0
          and r.controls["sleep"] == 0 and r.controls["div_rst"] == 1 and r.controls["az_en"] == 1
          and r.lock == 0, f"reset: controls {r.controls}, code {r.code}")
    check(await h.read(MODE) == 1, "reset: mode register not at its reset value")
    await calibrate(h, 1)
    await h.run(256)
    check_locked(h, 1, "after the reset")


@cocotb.test()
async def count_up_ten(dut):
    """q = 1 for 10 cycles raises the code by 10, q = 0 for 10 lowers it by 10 (R2)."""
    h = Harness(dut, load())
    h.fb_source = steady_fb(4000)
    h.q1_source = lambda cycle: 0
    await h.start(bypass=True, presets={"preset_code": 600, "gear": 0, "start": 4})
    await h.run_until(lambda harness: harness.last().controls["pfd_en"] == 1, 20, "pfd_en")
    await h.run(3)
    h.q1_source = lambda cycle: 1
    await h.run(1)
    before = h.last().code
    await h.run(9)
    h.q1_source = lambda cycle: 0
    await h.run(1)
    after = h.last().code
    check(after - before == 10, f"ten cycles of q = 1 moved the code from {before} to {after}")
    await h.run(9)
    h.q1_source = lambda cycle: 1
    await h.run(1)
    check(h.last().code == before, f"ten cycles of q = 0 left the code at {h.last().code}, not {before}")
    report(h, f"count: {before} to {after} and back")
