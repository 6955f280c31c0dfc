import math

import numpy as np

from . import parameters as parameter_file

DIVIDE = {0: 12, 1: 14, 2: 16}
CONTROLS = {
    "code": (0, 1023), "band": (0, 7), "icp": (0, 3), "sel": (0, 2),
    "hold": (0, 1), "sleep": (0, 1), "pd": (0, 1), "pfd_en": (0, 1),
    "div_rst": (0, 1), "az_en": (0, 1), "trim": (0, 31),
}
NOISE_SOURCES = ("comparator", "ring")


def check_controls(controls):
    if not isinstance(controls, dict):
        raise ValueError("controls must be a dict")
    values = {}
    for name, (low, high) in CONTROLS.items():
        if name not in controls:
            raise ValueError(f"control {name} is missing")
        value = controls[name]
        if type(value) is not int:
            if isinstance(value, (bool, np.integer)):
                value = int(value)
            else:
                raise ValueError(f"control {name} = {value!r} is not a whole number")
        if not low <= value <= high:
            raise ValueError(f"control {name} = {value!r} lies outside {low} to {high}")
        values[name] = value
    return values


def per_seed(value, seed, name):
    """A value given once for every seed, or one value per seed."""
    if not isinstance(value, list):
        return value
    if seed > len(value):
        raise ValueError(f"{name} holds {len(value)} seeds, not {seed}")
    return value[seed - 1]


class Filter:
    """C2 at vf, R in series with C1, and the hold switch to vdac, solved exactly."""

    def __init__(self, R, C1, C2, R_hold, vf):
        self.R, self.C1, self.C2, self.R_hold = R, C1, C2, R_hold
        self.tau = R * C1 * C2 / (C1 + C2)
        self.vf = vf
        self.v1 = vf

        # hold closed: x' = A (x - x_eq)
        g = 1.0 / R_hold
        A = np.array([[-(1.0 / R + g) / C2, 1.0 / (R * C2)],
                      [1.0 / (R * C1), -1.0 / (R * C1)]])
        eigenvalues, vectors = np.linalg.eig(A)
        inverse = np.linalg.inv(vectors)
        self._hold_rates = [float(value.real) for value in eigenvalues]
        self._hold_vectors = vectors.real.tolist()
        self._hold_inverse = inverse.real.tolist()

    def advance(self, current, duration, hold=False, vdac=0.0):
        if duration <= 0:
            return
        if not hold:
            self._advance_open(current, duration)
        else:
            self._advance_hold(current, duration, vdac)

    def _advance_open(self, current, duration):
        C1, C2 = self.C1, self.C2
        charge = C1 * self.v1 + C2 * self.vf + current * duration
        decay = math.exp(-duration / self.tau)
        difference = (self.vf - self.v1) * decay + current * self.tau / C2 * (1.0 - decay)
        self.vf = (charge + C1 * difference) / (C1 + C2)
        self.v1 = (charge - C2 * difference) / (C1 + C2)

    def _advance_hold(self, current, duration, vdac):
        level = vdac + current * self.R_hold
        x0, x1 = self.vf - level, self.v1 - level
        (a, b), (c, d) = self._hold_inverse
        y0 = (a * x0 + b * x1) * math.exp(self._hold_rates[0] * duration)
        y1 = (c * x0 + d * x1) * math.exp(self._hold_rates[1] * duration)
        (a, b), (c, d) = self._hold_vectors
        self.vf = level + a * y0 + b * y1
        self.v1 = level + c * y0 + d * y1

    def inject(self, charge):
        self.vf += charge / self.C2


class Plant:
    """Analog side of the loop in the phase domain, one reference cycle a call."""

    def __init__(self, parameters, seed=1, vf=0.0, noise=True, phase_error=0.0, restart_phase=0.0):
        p = parameter_file.validate(parameters)
        self.p = p
        self.tref = p["tref_s"]
        offsets = p["comparator"]["offset_v"]
        if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= len(offsets):
            raise ValueError(f"seed {seed!r}: the parameters hold offsets for seeds 1 to {len(offsets)}")
        self.seed = seed
        self.offset = offsets[seed - 1]
        self.offset2 = per_seed(p["duty"]["comparator2_offset_v"], seed, "duty.comparator2_offset_v")
        self.duty_shift = per_seed(p["duty"]["offset_pct"] or 0.0, seed, "duty.offset_pct")

        if noise is True:
            self.noise = set(NOISE_SOURCES)
        elif noise is False or noise is None:
            self.noise = set()
        else:
            self.noise = set(noise)
            unknown = self.noise - set(NOISE_SOURCES)
            if unknown:
                raise ValueError(f"unknown noise sources {sorted(unknown)}")
        self.rng = np.random.default_rng(seed)
        self._normals = []

        self.filter = Filter(p["filter"]["r_ohm"], p["filter"]["c1_f"], p["filter"]["c2_f"],
                             p["hold"]["r_ohm"], float(vf))

        # PFD and comparators
        self.up = False
        self.dn = False
        self.reset_at = None
        self.pfd_enabled = False
        self.q1 = 0
        self.q2 = 0
        self.detector_v = 0.0

        # ring and divider
        self.start_error = float(phase_error)
        self.restart_phase = float(restart_phase) % 1.0
        self.first = True
        self.running = True
        self.frequency = 0.0
        self.ring_phase = 0.0
        self.next_edge = None           # ring phase of the edge that makes the next fb edge
        self.held_edges = None          # ring edges still to go while the ring is stopped
        self.divider_held = False
        self.carried_fb = []            # fb edges that fall in the next cycle, seconds after its start
        self.last_fb = None             # latest fb edge, seconds relative to the present cycle start
        self.start_at = None
        self.previous = None

    # NOISE
    def _normal(self):
        if not self._normals:
            self._normals = self.rng.standard_normal(4096).tolist()
        return self._normals.pop()

    def _ring_noise_cycles(self, frequency):
        """Standard deviation of the ring's phase walk over one reference period, in ring cycles."""
        points = self.p["noise"]["ring_phase"]
        point = min(points, key=lambda entry: abs(entry["f_hz"] - frequency))
        white = point["white_rad2_hz"] * (frequency / point["f_hz"]) ** 2
        return math.sqrt(white * self.tref / 2.0)

    # ONE CYCLE
    def cycle(self, controls):
        c = check_controls(controls)
        p = self.p
        tref = self.tref
        delays = p["delays"]
        previous = self.previous or c
        awake = not c["sleep"] and not c["pd"]
        N = DIVIDE[c["sel"]]

        # DAC and ring targets
        vdac_old = 0.0 if previous["pd"] else parameter_file.vdac(p, previous["code"])
        vdac_new = 0.0 if c["pd"] else parameter_file.vdac(p, c["code"])
        t_vdac = delays["ref_to_dac_s"] + p["dac"]["settle_s"] / 2
        t_ring = t_vdac + delays["dac_to_ring_s"]
        f_new = parameter_file.ring_frequency(p, c["band"], c["code"])
        if self.first:
            self.frequency = f_new
            vdac_old = vdac_new
            self._place_first_edge(N)
        segments = self._ring_segments(c, awake, f_new, t_ring)

        # divider
        if c["div_rst"]:
            self.divider_held = True
            self.next_edge = None
            self.held_edges = None
            self.carried_fb = []
        elif self.divider_held:
            self.divider_held = False
            t_release = delays["ref_to_dac_s"]
            phase = self._phase_at(segments, t_release)
            self.next_edge = math.floor(phase) + delays["first_fb_cycles"]
        fb_edges = self._fb_edges(segments, N)

        # PFD enabled on the falling edge before this cycle: an early fb edge there sets DN
        Icp = p["pump"]["icp_a"][c["icp"]]
        mismatch = p["pump"]["up_dn_mismatch"]
        I_up = Icp * (1 + mismatch / 2)
        I_dn = Icp * (1 - mismatch / 2)
        enabled = bool(c["pfd_en"]) and awake
        pre_charge = 0.0
        if not enabled:
            self.up = self.dn = False
            self.reset_at = None
        elif not self.pfd_enabled:
            if self.last_fb is not None and self.last_fb >= -tref / 2:
                self.dn = True
                pre_charge = -I_dn * (-self.last_fb)

        # comparator sampling charge at the start of the amplify phase
        if awake and c["az_en"]:
            pre_charge += p["comparator"]["sample_f"] * (vdac_old - self.filter.vf)
        self.filter.inject(pre_charge)

        # EVENTS
        events = [(0.0, 0, "ref")]
        events += [(t, 1, "fb") for t in fb_edges]
        if vdac_new != vdac_old:
            events.append((t_vdac, 2, "vdac"))
        events.append((p["comparator"]["decision_s"], 3, "decide"))
        events.sort()

        leak = p["pump"]["vf_leak_a"]
        hold = bool(c["hold"])
        vdac_now = vdac_old
        vf_sampled = None
        now = 0.0
        index = 0
        while True:
            next_fixed = events[index][0] if index < len(events) else tref
            if self.reset_at is not None and self.reset_at < next_fixed and self.reset_at < tref:
                t_next, kind = self.reset_at, "reset"
            elif index < len(events):
                t_next, kind = events[index][0], events[index][2]
                index += 1
            else:
                t_next, kind = tref, "end"
            current = leak
            if enabled:
                current += (I_up if self.up else 0.0) - (I_dn if self.dn else 0.0)
            self.filter.advance(current, t_next - now, hold, vdac_now)
            now = t_next
            if kind == "end":
                break
            if kind == "reset":
                self.up = self.dn = False
                self.reset_at = None
            elif kind == "ref":
                if enabled:
                    self.up = True
                    if self.dn and self.reset_at is None:
                        self.reset_at = p["pfd"]["reset_s"]
            elif kind == "fb":
                if enabled:
                    self.dn = True
                    if self.up and self.reset_at is None:
                        self.reset_at = now + p["pfd"]["reset_s"]
            elif kind == "vdac":
                vdac_now = vdac_new
            elif kind == "decide":
                vf_sampled = self.filter.vf
                if awake:
                    difference = self.filter.vf - vdac_now + self.offset
                    if "comparator" in self.noise:
                        difference += p["comparator"]["noise_v_rms"] * self._normal()
                    self.q1 = int(difference > 0)
                    self.q2 = self._duty_decision(c)
        if self.reset_at is not None:
            self.reset_at -= tref

        # PHASE ERROR
        candidates = []
        if self.last_fb is not None:
            candidates.append(self.last_fb)
        candidates += fb_edges
        near = [t for t in candidates if -tref / 2 <= t < tref / 2]
        phase_error = min(near, key=abs) if near else None
        if fb_edges:
            self.last_fb = fb_edges[-1] - tref
        elif self.last_fb is not None:
            self.last_fb -= tref
            if self.last_fb < -2 * tref:
                self.last_fb = None
        if c["div_rst"]:
            self.last_fb = None

        # ring noise, applied at the cycle boundary
        if self.running and "ring" in self.noise and self.frequency > 0:
            self.ring_phase += self._ring_noise_cycles(self.frequency) * self._normal()

        # duty detector
        duty = None
        if self.running:
            duty = p["duty"]["duty_pct_by_trim"][c["trim"]] + self.duty_shift

        self.previous = c
        self.pfd_enabled = enabled
        self.first = False
        return {
            "q1": self.q1,
            "q2": self.q2,
            "fb_edges_s": list(fb_edges),
            "phase_error_s": phase_error,
            "vf_v": self.filter.vf,
            "vf_sampled_v": vf_sampled,
            "vdac_v": vdac_new,
            "ring_hz": self.frequency if self.running else 0.0,
            "duty_pct": duty,
        }

    # RING
    def _place_first_edge(self, N):
        """First fb edge at the start error after the first reference edge."""
        f = self.frequency
        edge_time = self.start_error - self.p["delays"]["divider_s"]
        self.ring_phase = 0.0
        self.next_edge = edge_time * f + N
        if self.start_error >= 0:
            self.carried_fb = [self.start_error]
        else:
            self.last_fb = self.start_error

    def _ring_segments(self, c, awake, f_new, t_ring):
        """(start, frequency) pieces of the ring's frequency over this cycle."""
        tref = self.tref
        delays = self.p["delays"]
        if self.running and awake:
            self.start_at = None
            if f_new == self.frequency:
                return [(0.0, self.frequency)]
            segments = [(0.0, self.frequency), (t_ring, f_new)]
            self.frequency = f_new
            return segments
        if self.running and not awake:
            self.running = False
            segments = [(0.0, self.frequency), (delays["ref_to_dac_s"], 0.0)]
            if self.next_edge is not None:
                self.held_edges = self.next_edge - self.ring_phase
            self.frequency = 0.0
            return segments
        if awake:
            if self.start_at is None:
                self.start_at = delays["ref_to_dac_s"] + delays["ring_start_s"]
            if self.start_at < tref:
                start = self.start_at
                self.start_at = None
                self.running = True
                self.frequency = f_new
                return [(0.0, 0.0), (start, f_new, "start")]
            self.start_at -= tref
        else:
            self.start_at = None
        return [(0.0, 0.0)]

    def _phase_at(self, segments, t):
        """Ring phase at time t of this cycle, without moving the ring's state."""
        phase = self.ring_phase
        for index, segment in enumerate(segments):
            begin, frequency = segment[0], segment[1]
            if len(segment) > 2:
                if t < begin:
                    return phase
                phase = self.restart_phase
            end = segments[index + 1][0] if index + 1 < len(segments) else self.tref
            if t <= end:
                return phase + frequency * (t - begin)
            phase += frequency * (end - begin)
        return phase

    def _fb_edges(self, segments, N):
        """Advance the ring over the cycle and return the fb edges that fall in it."""
        tref = self.tref
        latency = self.p["delays"]["divider_s"]
        edges = [t for t in self.carried_fb if t < tref]
        carried = [t - tref for t in self.carried_fb if t >= tref]
        phase = self.ring_phase
        for index, segment in enumerate(segments):
            begin, frequency = segment[0], segment[1]
            if len(segment) > 2:
                phase = self.restart_phase
                if self.divider_held:
                    self.next_edge = None
                elif self.held_edges is not None:
                    self.next_edge = phase + self.held_edges
                elif self.next_edge is not None:
                    # released while the ring was stopped
                    self.next_edge = math.floor(phase) + self.p["delays"]["first_fb_cycles"]
                self.held_edges = None
            end = segments[index + 1][0] if index + 1 < len(segments) else tref
            if frequency > 0:
                while self.next_edge is not None and self.next_edge <= phase + frequency * (end - begin):
                    t_edge = begin + (self.next_edge - phase) / frequency + latency
                    if t_edge < tref:
                        edges.append(t_edge)
                    else:
                        carried.append(t_edge - tref)
                    self.next_edge += N
            phase += frequency * (end - begin)
        shift = math.floor(phase)
        self.ring_phase = phase - shift
        if self.next_edge is not None:
            self.next_edge -= shift
        self.carried_fb = carried
        return sorted(edges)

    # DUTY
    def _duty_decision(self, c):
        p = self.p["duty"]
        duty = p["duty_pct_by_trim"][c["trim"]] + self.duty_shift
        target = p["detector_v_per_pct"] * (duty - p["detector_zero_pct"])
        self.detector_v = target + (self.detector_v - target) * math.exp(-self.tref / p["detector_tau_s"])
        difference = self.detector_v + self.offset2
        if "comparator" in self.noise:
            difference += self.p["comparator"]["noise_v_rms"] * self._normal()
        return int(difference > 0)
