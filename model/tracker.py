CODE_MAX = 1023
DWELL_CYCLES = 32


class Tracker:
    """Python mirror of tracking_counter: a geared saturating up/down counter."""

    def __init__(self, code, gear=0, dwell_cycles=DWELL_CYCLES):
        if not 0 <= code <= CODE_MAX:
            raise ValueError(f"code {code} lies outside 0 to {CODE_MAX}")
        if not 0 <= gear <= 7:
            raise ValueError(f"gear {gear} lies outside 0 to 7")
        self.code = int(code)
        self.gear = int(gear)
        self.dwell = 0
        self.dwell_cycles = dwell_cycles

    def load(self, code, gear):
        self.code = int(code)
        self.gear = int(gear)
        self.dwell = 0

    def step(self, q):
        """One rising reference edge with the counter enabled."""
        size = 1 << self.gear
        if q:
            self.code = CODE_MAX if self.code > CODE_MAX - size else self.code + size
        else:
            self.code = 0 if self.code < size else self.code - size
        if self.gear != 0:
            if self.dwell == self.dwell_cycles - 1:
                self.gear -= 1
                self.dwell = 0
            else:
                self.dwell += 1
        return self.code
