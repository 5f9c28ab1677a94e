"""Edge-by-edge loop model"""

import heapq
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from fintank.model.parameters import BANDS, CODES, ParameterError

# The preset switch resistance to the ladder tap is 0.5 to 2 kOhm on the schematic
PRESET_OHM = 1e3

# Tuning tables cover the supply and this much either side, in steps of TABLE_STEP_V
TABLE_MARGIN_V = 0.5
TABLE_STEP_V = 0.5e-3

# A reference edge closer than this to until_s is left to the next call, so that a caller's
# rounded edge time never runs that edge with the controls of the cycle before it
TIME_TOLERANCE_S = 1e-15

V1, V2, W, SLOW, PHASE, ONE = range(6)


class ModelError(ValueError):
    pass


@dataclass
class Controls:
    band: int = 3
    cp_code: int = 0
    cp_en: bool = False
    preset: int = 2
    pd: bool = True


@dataclass
class CycleRecord:
    ref_edge_s: float
    offset_s: object
    vctrl_v: float
    zero_v: float


@dataclass
class Events:
    fb: list = field(default_factory=list)
    window_fail: list = field(default_factory=list)
    cycles: list = field(default_factory=list)


class EdgeLoop:
    def __init__(self, parameters, ref_delay_s=0.0, running=False):
        detector, divider = parameters.detector, parameters.divider
        if min(detector.reset_pulse_s, detector.window_s, divider.free_running_fb_hz) <= 0:
            raise ParameterError("reset pulse, window and free-running fb rate must be positive")
        if detector.window_delay_s < detector.window_s:
            raise ParameterError("window_fail cannot be decided before the window has closed")
        if divider.delay_s < 0 or parameters.startup_s < 0 or len(parameters.taps_v) != 3:
            raise ParameterError("divider delay, start-up time or preset taps are garbled")
        parameters.varactor.check()

        self.parameters = parameters
        self.ref_delay_s = ref_delay_s
        self.period_s = 1 / parameters.ref_hz
        self.half_cycles = parameters.ratio / 2
        self.frequency_offset_hz = 0.0
        self.fb_enabled = True
        self.tables = {}

        self.time = 0.0
        self.state = np.array([0.0, 0.0, 0.0, 0.0, self.half_cycles])
        self.powered = running
        self.startup_end = -math.inf if running else None
        self.alignment = None

        # PFD, fb and the records waiting for their decision
        self.up = self.down = False
        self.reset_at = None
        self.fb_level = 0
        self.pending_fb = []
        self.fb_rises = []
        self.next_ref = max(0, math.ceil(-ref_delay_s * parameters.ref_hz))
        self.open_cycles = []
        self.window_checks = []
        self.window_fail = 0

    # Set-up

    def set_state(self, vctrl_v, zero_v, fb_offset_s):
        if not self.powered or self.startup_end > self.time:
            raise ModelError("set_state needs a running loop past start-up")
        self.state[[V1, V2, W, SLOW]] = zero_v, vctrl_v, vctrl_v, vctrl_v
        self.alignment = self._ref_time(self.next_ref) + fb_offset_s

    def _align(self, controls):
        """Place the phase so that fb rises at the aligned time, and rebuild the fb history."""
        parameters = self.parameters
        frequency = self._frequency(controls, self.state)[0]
        crossing = self.alignment - parameters.divider.delay_s
        self.state[PHASE] = (-frequency * (crossing - self.time)) % parameters.ratio
        self.alignment = None
        self.pending_fb, self.fb_rises = [], []
        self.up = self.down = False
        self.reset_at = None

        # Replay the crossings of the last period at this frequency
        first = math.ceil((self.state[PHASE] - frequency * (self.period_s + parameters.divider.delay_s)) / self.half_cycles)
        last = math.ceil(self.state[PHASE] / self.half_cycles) - 1
        for index in range(first, last + 1):
            edge = self.time + (index * self.half_cycles - self.state[PHASE]) / frequency + parameters.divider.delay_s
            level = 1 if index % 2 == 0 else 0
            if edge >= self.time:
                heapq.heappush(self.pending_fb, (edge, level))
                continue
            self.fb_level = level
            if level:
                self.fb_rises.append(edge)

        # A past fb edge nearer to the coming reference edge has set the down flip-flop
        coming = self._ref_time(self.next_ref)
        self.down = bool(self.fb_rises) and self.fb_rises[-1] > coming - self.period_s / 2

    # Stepping

    def advance(self, until_s, controls):
        """Run from the model time to until_s with controls held.

        A reference edge at until_s is left to the next call. A cycle is reported once half a
        period has passed after its edge, when its nearest fb edge is known.
        """
        self._check(controls)
        if until_s < self.time - TIME_TOLERANCE_S:
            raise ModelError(f"until_s {until_s} lies before the model time {self.time}")
        events = Events()
        self._apply(controls, events)

        while True:
            event_time, kind = self._next_event()
            finished = event_time >= until_s - (TIME_TOLERANCE_S if kind == "ref" else 0.0)
            stop = max(until_s, self.time) if finished else event_time
            if self._step(controls, stop - self.time):
                continue
            self.time = stop
            if finished:
                return events
            self._handle(kind, events)

    def _check(self, controls):
        if controls.band not in range(BANDS) or controls.cp_code not in range(CODES):
            raise ModelError(f"band {controls.band} or pump code {controls.cp_code} out of range")
        if controls.preset not in range(4):
            raise ModelError(f"preset {controls.preset} is not a 2-bit code")

    def _apply(self, controls, events):
        parameters = self.parameters

        # Power down or release
        if controls.pd and self.powered:
            self.powered = False
            self.startup_end = None
            self._hold_fb_low(events)
        elif not controls.pd and not self.powered:
            self.powered = True
            self.startup_end = self.time + parameters.startup_s
            self.state[PHASE] = self.half_cycles

        if not self.fb_enabled:
            self._hold_fb_low(events)
        if self.alignment is not None:
            self._align(controls)

        # Share charge between C1 and vctrl when the preset switch ties them
        if controls.preset:
            c1, c_shunt = parameters.filter.c1_f, parameters.filter.c_shunt_f
            shared = (c1 * self.state[V1] + c_shunt * self.state[V2]) / (c1 + c_shunt)
            self.state[[V1, V2]] = shared

    def _hold_fb_low(self, events):
        self.pending_fb = []
        if self.fb_level:
            self.fb_level = 0
            events.fb.append((self.time, 0))

    def _ref_time(self, index):
        return self.ref_delay_s + index / self.parameters.ref_hz

    def _next_event(self):
        candidates = [(self._ref_time(self.next_ref), 3, "ref")]
        if self.pending_fb:
            candidates.append((self.pending_fb[0][0], 0, "fb"))
        if self.reset_at is not None:
            candidates.append((self.reset_at, 1, "reset"))
        if self.powered and self.startup_end > self.time:
            candidates.append((self.startup_end, 2, "startup"))
        if self.open_cycles:
            candidates.append((self.open_cycles[0][0] + self.period_s / 2, 4, "cycle"))
        if self.window_checks:
            candidates.append((self.window_checks[0] + self.parameters.detector.window_delay_s, 5, "window"))
        event_time, _, kind = min(candidates)
        return event_time, kind

    # Exact solution between events

    def _frequency(self, controls, state):
        """Tank frequency and local gain at the effective varactor voltage."""
        varactor = self.parameters.varactor
        effective = (varactor.immediate_share * state[V2] + varactor.fast_share * state[W]
                     + varactor.slow_share * state[SLOW])
        frequency, gain = self._tuning(controls.band, effective)
        return frequency + self.frequency_offset_hz, gain, effective

    def _tuning(self, band, vctrl):
        """Frequency and gain from a table of the tuning curve, built once a band."""
        tuning, vdd = self.parameters.tuning, self.parameters.vdd
        if not -TABLE_MARGIN_V <= vctrl <= vdd + TABLE_MARGIN_V:
            return float(tuning.frequency(band, vctrl)), float(tuning.gain(band, vctrl))

        # Interpolate linearly, well inside the curvature of a measured curve
        if band not in self.tables:
            grid = np.arange(-TABLE_MARGIN_V, vdd + TABLE_MARGIN_V + TABLE_STEP_V, TABLE_STEP_V)
            self.tables[band] = grid, tuning.frequency(band, grid), tuning.gain(band, grid)
        grid, frequency, gain = self.tables[band]
        return float(np.interp(vctrl, grid, frequency)), float(np.interp(vctrl, grid, gain))

    def _matrix(self, controls):
        parameters = self.parameters
        loop_filter, varactor = parameters.filter, parameters.varactor
        c1, c_shunt, r = loop_filter.c1_f, loop_filter.c_shunt_f, loop_filter.r_ohm
        matrix = np.zeros((ONE + 1, ONE + 1))

        # Pump current into vctrl
        current = 0.0
        if self.powered and controls.cp_en:
            current = (self.up * parameters.pump.up_a[controls.cp_code]
                       - self.down * parameters.pump.down_a[controls.cp_code])

        # Tie C1 and vctrl during a preset. The ladder is in the bias cell, so while powered down
        # the tie holds both nodes without driving them to the tap.
        if controls.preset:
            c_total = c1 + c_shunt
            for row in (V1, V2):
                matrix[row, ONE] = current / c_total
                if self.powered:
                    tap = parameters.taps_v[controls.preset - 1]
                    matrix[row, [V1, V2]] = -0.5 / (PRESET_OHM * c_total)
                    matrix[row, ONE] += tap / (PRESET_OHM * c_total)
        else:
            matrix[V1, [V1, V2]] = -1 / (r * c1), 1 / (r * c1)
            matrix[V2, [V1, V2]] = 1 / (r * c_shunt), -1 / (r * c_shunt)
            matrix[V2, ONE] = current / c_shunt

        # Delayed varactor share
        matrix[W, [V2, W]] = 1 / varactor.tau_s, -1 / varactor.tau_s

        # Slow share on the bias pins. The bias cell joins each pin to its buffer until start-up ends,
        # so the pins hold no charge then and the slow share settles as the gates do.
        bypassed = not self.powered or self.time < self.startup_end or not varactor.slow_share
        slow_tau = varactor.tau_s if bypassed else varactor.slow_tau_s
        matrix[SLOW, [V2, SLOW]] = 1 / slow_tau, -1 / slow_tau

        # Phase in tank cycles, the tuning linearised at the interval start
        if self.powered and self.time < self.startup_end:
            matrix[PHASE, ONE] = parameters.ratio * parameters.divider.free_running_fb_hz
        elif self.powered:
            frequency, gain, effective = self._frequency(controls, self.state)
            matrix[PHASE, [V2, W, SLOW]] = (gain * varactor.immediate_share, gain * varactor.fast_share,
                                            gain * varactor.slow_share)
            matrix[PHASE, ONE] = frequency - gain * effective
        return matrix

    def _step(self, controls, span):
        """Move the state on by span; stop at a divider threshold instead and return True."""
        if span <= 0:
            return False
        matrix = self._matrix(controls)
        start = np.append(self.state, 1.0)
        end = expm(matrix * span) @ start

        threshold = (math.floor(self.state[PHASE] / self.half_cycles) + 1) * self.half_cycles
        if not self.powered or end[PHASE] < threshold:
            self.state = end[:ONE]
            self._clamp()
            return False

        # Find the crossing on the exact solution
        def excess(elapsed):
            return (expm(matrix * elapsed) @ start)[PHASE] - threshold

        elapsed = brentq(excess, 0.0, span, xtol=1e-17)
        self.state = (expm(matrix * elapsed) @ start)[:ONE]
        self._clamp()
        self.time += elapsed
        rising = threshold >= self.parameters.ratio
        self.state[PHASE] = 0.0 if rising else threshold
        if self.fb_enabled:
            heapq.heappush(self.pending_fb, (self.time + self.parameters.divider.delay_s, int(rising)))
        return True

    def _clamp(self):
        """Hold the filter nodes within the supplies.

        The pump's source and sink leave saturation at the rails, so a loop that asks for a band
        it cannot reach ends with vctrl at a rail, not beyond it.
        """
        self.state[[V1, V2, W, SLOW]] = np.clip(self.state[[V1, V2, W, SLOW]], 0.0, self.parameters.vdd)

    # Events

    def _handle(self, kind, events):
        detector = self.parameters.detector
        if kind == "fb":
            _, level = heapq.heappop(self.pending_fb)
            if level == self.fb_level:
                return
            self.fb_level = level
            events.fb.append((self.time, level))
            if level:
                self.fb_rises.append(self.time)
                self.down = True
                self._arm_reset()

        elif kind == "reset":
            self.up = self.down = False
            self.reset_at = None

        # Start-up ends an interval only, so the next one takes the phase from the tank
        elif kind == "startup":
            pass

        elif kind == "ref":
            self.open_cycles.append((self.time, float(self.state[V2]), float(self.state[V1])))
            self.window_checks.append(self.time)
            self.next_ref += 1
            self.up = True
            self._arm_reset()

        elif kind == "cycle":
            edge, vctrl, zero = self.open_cycles.pop(0)
            near = [rise - edge for rise in self.fb_rises if abs(rise - edge) <= self.period_s / 2]
            offset = min(near, key=abs) if near else None
            events.cycles.append(CycleRecord(edge, offset, vctrl, zero))

        elif kind == "window":
            edge = self.window_checks.pop(0)
            fail = int(not any(abs(rise - edge) <= detector.window_s for rise in self.fb_rises))
            if fail != self.window_fail:
                self.window_fail = fail
                events.window_fail.append((self.time, fail))

        # Keep the fb history that a later decision can still need
        oldest = self.time - 2 * self.period_s - detector.window_delay_s
        while self.fb_rises and self.fb_rises[0] < oldest:
            self.fb_rises.pop(0)

    def _arm_reset(self):
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + self.parameters.detector.reset_pulse_s
