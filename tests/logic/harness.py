import heapq
import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.plant import Plant

# TIMING
# Times are whole picoseconds. The controls are read 1 ps after the rising
# reference edge, and the testbench acts 200 ps before the next one.
READ_DELAY_PS = 1
GUARD_PS = 200
FB_WIDTH_PS = 400

# REGISTER ADDRESSES
CONTROL = 0x0
MODE = 0x1
BAND = 0x2
CODE = 0x3
TRIM = 0x4
GEAR = 0x5
LOCK_COUNT = 0x6
LOCK_WINDOW = 0x7
DUTY_STEP = 0x8
SETTLE = 0x9
PUMP_N12 = 0xA
PUMP_N14 = 0xB
PUMP_N16 = 0xC
STATUS = 0xD
CODE_STATUS = 0xE

CAL_START = 0x1
STANDBY = 0x2
CLEAR = 0x4
POWER_DOWN = 0x8

DIVIDE = {0: 12, 1: 14, 2: 16}

# Sequencer states in the order of standby_ctrl's state_t
STATES = ("IDLE", "CALIBRATE", "SETTLE", "WAKE", "ALIGN", "TRACK", "FREEZE", "CLOSE", "POWER_OFF", "ASLEEP")


class BenchError(AssertionError):
    pass


def decode_lines(row, col, lsb):
    """DAC code from its row, column and binary lines, as the DAC array reads them."""
    rows = bin(row).count("1")
    cols = bin(col).count("1")
    if rows == 0 or row != (1 << rows) - 1 or col != (1 << cols) - 1:
        raise BenchError(f"DAC lines out of order: row {row:04b} col {col:08b}")
    return (((rows - 1) * 8 + cols) << 5) | lsb


class Record:
    __slots__ = ("cycle", "controls", "code", "gear", "lock", "gate", "state", "outcome")

    def __init__(self, cycle, controls, code, gear, lock, gate, state, outcome):
        self.cycle = cycle
        self.controls = controls
        self.code = code
        self.gear = gear
        self.lock = lock
        self.gate = gate
        self.state = state
        self.outcome = outcome


class Harness:
    """Drives the logic with the reference, fb and the comparators of the plant."""

    def __init__(self, dut, parameters, seed=1, vf=0.0, noise=True):
        self.dut = dut
        self.parameters = parameters
        self.tref_ps = round(parameters["tref_s"] * 1e12)
        self.plant = Plant(parameters, seed=seed, vf=vf, noise=noise)
        self.cycle = 0
        self.next_rise = None
        self.events = []
        self.order = 0
        self.history = []
        self.keep_history = True
        self.fb_source = None      # cycle, rising edge time -> fb edge times, in place of the plant
        self.q1_source = None      # cycle -> q1, in place of the plant
        self.q2_source = None
        self.last_fb_ps = None

    # SIGNALS
    def _set(self, name, value):
        getattr(self.dut, name).value = value

    def _get(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise BenchError(f"{name} is unknown ({value}) in cycle {self.cycle}")
        return int(value)

    def _now(self):
        return round(get_sim_time("ps"))

    async def _wait_until(self, time_ps):
        now = self._now()
        if time_ps > now:
            await Timer(time_ps - now, "ps")

    def _queue(self, time_ps, name, value):
        heapq.heappush(self.events, (time_ps, self.order, name, value))
        self.order += 1

    async def _fire_before(self, limit_ps):
        while self.events and self.events[0][0] < limit_ps:
            time_ps, _, name, value = heapq.heappop(self.events)
            await self._wait_until(time_ps)
            self._set(name, value)

    def _queue_fb(self, edges_ps):
        edges = sorted(edges_ps)
        for index, edge in enumerate(edges):
            width = FB_WIDTH_PS
            if index + 1 < len(edges):
                width = min(width, (edges[index + 1] - edge) // 2)
            self._queue(edge, "fb", 1)
            self._queue(edge + max(width, 1), "fb", 0)
            self.last_fb_ps = edge

    # START
    async def start(self, bypass=False, presets=None):
        """Sets every input, resets the logic over three cycles and releases it."""
        presets = presets or {}
        self._set("ref_clk", 0)
        self._set("rst_n", 0)
        self._set("q1", 0)
        self._set("q2", 0)
        self._set("fb", 0)
        self._set("bypass", int(bypass))
        for name, default in (("preset_band", 3), ("preset_code", 512), ("preset_trim", 16),
                              ("preset_icp", 1), ("nsel", 1), ("gear", 0), ("track", 1), ("start", 4)):
            self._set(name, presets.get(name, default))
        self._set("reg_address", 0)
        self._set("reg_write_data", 0)
        self._set("reg_write", 0)
        await Timer(1, "ns")
        self.next_rise = self._now() + GUARD_PS
        await self.reset(3)

    async def reset(self, cycles):
        """Holds rst_n low for some reference cycles and releases it before a rising edge."""
        self._set("rst_n", 0)
        await Timer(1, "ps")
        await self.run(cycles)
        self._set("rst_n", 1)

    # CYCLES
    async def run(self, cycles):
        for _ in range(cycles):
            await self._one_cycle()

    async def run_until(self, condition, limit, what):
        """Runs until condition(harness) holds, and returns the cycles taken."""
        for count in range(1, limit + 1):
            await self._one_cycle()
            if condition(self):
                return count
        raise BenchError(f"{what} did not happen within {limit} cycles")

    def controls(self):
        code = decode_lines(self._get("row"), self._get("col"), self._get("lsb"))
        values = {"code": code}
        for name in ("band", "icp", "sel", "hold", "sleep", "pd", "pfd_en", "div_rst", "az_en", "trim"):
            values[name] = self._get(name)
        return values

    async def _one_cycle(self):
        t0 = self.next_rise
        await self._fire_before(t0)
        await self._wait_until(t0)
        self._set("ref_clk", 1)
        await self._wait_until(t0 + READ_DELAY_PS)

        controls = self.controls()
        code = self._get("code")
        if code != controls["code"]:
            raise BenchError(f"the DAC lines give code {controls['code']}, the counter holds {code}")
        gear = self._get("current_gear")
        lock = self._get("lock")
        gate = self._get("gate_enable")
        state = self.dut.sequencer.state.value
        if not state.is_resolvable:
            raise BenchError(f"the sequencer state is unknown ({state}) in cycle {self.cycle}")
        state = STATES[int(state)]
        if controls["pd"] and not controls["sleep"]:
            raise BenchError(f"pd without sleep in cycle {self.cycle}")
        if controls["sleep"] and (not controls["hold"] or controls["pfd_en"]):
            raise BenchError(f"sleep with hold open or the PFD enabled in cycle {self.cycle}")

        # Any stand-in source takes the plant out, and the inputs without one rest at 0.
        if self.fb_source is None and self.q1_source is None and self.q2_source is None:
            outcome = self.plant.cycle(controls)
            fb_edges = [t0 + max(READ_DELAY_PS, round(t * 1e12)) for t in outcome["fb_edges_s"]]
            q1, q2 = outcome["q1"], outcome["q2"]
        else:
            outcome = None
            fb_edges = self.fb_source(self.cycle, t0) if self.fb_source else []
            q1 = self.q1_source(self.cycle) if self.q1_source else 0
            q2 = self.q2_source(self.cycle) if self.q2_source else 0
        self._queue_fb(fb_edges)

        half = t0 + self.tref_ps // 2
        await self._fire_before(half)
        await self._wait_until(half)
        self._set("ref_clk", 0)
        self._set("q1", q1)
        self._set("q2", q2)

        self.next_rise = t0 + self.tref_ps
        await self._fire_before(self.next_rise - GUARD_PS)
        await self._wait_until(self.next_rise - GUARD_PS)
        if self.keep_history:
            self.history.append(Record(self.cycle, controls, code, gear, lock, gate, state, outcome))
        self.cycle += 1

    async def lose_reference(self, cycles):
        """Holds ref low for some periods while fb keeps the ring's last rate."""
        record = self.history[-1]
        ring_hz = record.outcome["ring_hz"] if record.outcome else 0.0
        stop = self.next_rise + cycles * self.tref_ps
        if ring_hz > 0 and self.last_fb_ps is not None:
            period = round(DIVIDE[record.controls["sel"]] / ring_hz * 1e12)
            edge = self.last_fb_ps + period
            edges = []
            while edge < stop:
                edges.append(edge)
                edge += period
            self._queue_fb([e for e in edges if e >= self._now()])
        await self._fire_before(stop)
        await self._wait_until(stop - GUARD_PS)
        self.next_rise = stop

    # REGISTERS
    async def write(self, address, data):
        self._set("reg_address", address)
        self._set("reg_write_data", data)
        self._set("reg_write", 1)
        await self._one_cycle()
        self._set("reg_write", 0)

    async def read(self, address):
        self._set("reg_address", address)
        await Timer(1, "ps")
        return self._get("reg_read_data")

    async def status(self):
        value = await self.read(STATUS)
        return {
            "lock": value & 1, "cal_fail": (value >> 1) & 1, "refused": (value >> 2) & 1,
            "lost": (value >> 3) & 1, "asleep": (value >> 4) & 1, "busy": (value >> 5) & 1,
            "band": (value >> 6) & 7, "trim": (value >> 9) & 31,
        }

    # VIEWS
    def last(self):
        return self.history[-1]

    def phase_errors_ps(self, cycles):
        values = []
        for record in self.history[-cycles:]:
            error = record.outcome["phase_error_s"] if record.outcome else None
            values.append(None if error is None else error * 1e12)
        return values
