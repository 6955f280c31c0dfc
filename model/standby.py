from .tracker import Tracker

# LOGIC CONSTANTS
WAKE_CYCLES = 16        # standby_ctrl
AZ_PHASES = 2           # autozero_schedule
TIMER_MAX = 0xFFF

# register reset values (regs)
START_GEAR = 5
SETTLE_CYCLES = 1024

# standby_ctrl states on the exit path
ASLEEP, WAKE, SETTLE, ALIGN, TRACK = "ASLEEP", "WAKE", "SETTLE", "ALIGN", "TRACK"


class AutoZero:
    """Python mirror of autozero_schedule."""

    def __init__(self, az_en=0, phases=0):
        self.az_en = az_en
        self.phases = phases

    @property
    def ready(self):
        return self.phases == AZ_PHASES

    def rising(self, awake, duty_wait=False):
        az_en = int(awake and not duty_wait)
        phases = self.phases
        if not self.az_en:
            phases = 0
        elif phases != AZ_PHASES:
            phases += 1
        self.az_en, self.phases = az_en, phases


class StandbyExit:
    """Python mirror of standby_ctrl from ASLEEP to tracking, with the modules it drives.

    The logic is followed edge by edge in the calibrated path. Each flop takes
    its next value from the values before the edge, as nonblocking assignments
    do. The counter and the auto-zero schedule run on the gated clock, which
    passes an edge only when gate_enable was high through the low phase before.
    """

    def __init__(self, code, start_gear=START_GEAR, power_down=False,
                 wake_cycles=WAKE_CYCLES, settle_cycles=SETTLE_CYCLES):
        # state as the standby entry leaves it
        self.state = ASLEEP
        self.sleep = 1
        self.pd = int(power_down)
        self.hold = 1
        self.divider_hold = 1
        self.gate_enable = 0
        self.vf_lost = int(power_down)
        self.timer = TIMER_MAX
        self.pfd_en = 0
        self.counting = 0

        self.start_gear = start_gear
        self.wake_cycles = wake_cycles
        self.settle_cycles = settle_cycles
        self.autozero = AutoZero(0, AZ_PHASES)
        self.counter = Tracker(code, 0)

    # COUNTER CONTROL
    def counter_control(self):
        """(load, enable, load code, load gear) as the combinational block gives them."""
        if self.state == ALIGN:
            return True, False, self.counter.code, self.start_gear
        if self.state == TRACK:
            return False, bool(self.counting), None, None
        return False, False, None, None

    # EDGES
    def rising(self, standby, power_down, q1):
        """One rising reference edge. q1 is the decision latched at the falling edge before."""
        stop_request = standby or power_down
        gated = self.gate_enable
        awake = not self.sleep
        az_ready = self.autozero.ready
        load, enable, load_code, load_gear = self.counter_control()
        counting = self.pfd_en

        state, sleep, pd, hold = self.state, self.sleep, self.pd, self.hold
        divider_hold, gate_enable, vf_lost = self.divider_hold, self.gate_enable, self.vf_lost
        timer = self.timer + 1 if self.timer != TIMER_MAX else self.timer

        # any cycle of pd, however short, sends the exit through SETTLE
        if self.pd:
            vf_lost = 1

        if self.state == ASLEEP:
            gate_enable = 0
            pd = int(power_down)
            if not stop_request and not self.gate_enable:
                gate_enable, sleep, pd, timer = 1, 0, 0, 0
                state = WAKE
        elif self.state == WAKE:
            if self.timer >= self.wake_cycles and az_ready:
                timer, vf_lost = 0, 0
                state = SETTLE if self.vf_lost else ALIGN
        elif self.state == SETTLE:
            if self.timer >= self.settle_cycles and az_ready:
                state = ALIGN
        elif self.state == ALIGN:
            hold, divider_hold = 0, 0
            state = TRACK

        if gated:
            self.autozero.rising(awake)
            if load:
                self.counter.load(load_code, load_gear)
            elif enable:
                self.counter.step(q1)

        self.state, self.sleep, self.pd, self.hold = state, sleep, pd, hold
        self.divider_hold, self.gate_enable, self.vf_lost = divider_hold, gate_enable, vf_lost
        self.timer, self.counting = timer, counting

    def falling(self):
        self.pfd_en = int(self.state == TRACK)

    # OUTPUTS
    @property
    def div_rst(self):
        return self.divider_hold

    def controls(self, band, icp, sel, trim):
        """Plant controls as they stand just after the rising edge."""
        return {"code": self.counter.code, "band": band, "icp": icp, "sel": sel, "hold": self.hold,
                "sleep": self.sleep, "pd": self.pd, "pfd_en": self.pfd_en, "div_rst": self.div_rst,
                "az_en": self.autozero.az_en, "trim": trim}
