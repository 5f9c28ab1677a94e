"""Loop model parameters"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 8
CODES = 16


class ParameterError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return values


@dataclass
class Tuning:
    """Oscillator frequency against vctrl in each band.

    middle_hz holds every band's frequency at the middle tap. curves holds whole tuning curves of
    the bands that were measured that way, as {band: (vctrl points, frequencies)}. A band without a
    curve takes the shape of the measured band nearest to it, moved to its own middle-tap frequency.
    """
    middle_v: float
    middle_hz: list
    curves: dict = field(default_factory=dict)

    def __post_init__(self):
        self.middle_hz = list(_finite("middle_hz", self.middle_hz))
        if len(self.middle_hz) != BANDS or np.any(np.diff(self.middle_hz) <= 0):
            raise ParameterError(f"need {BANDS} middle-tap frequencies that rise with the band code")
        self.curves = _checked_curves(self.curves)

    def _shape(self, band):
        nearest = min(self.curves, key=lambda measured: (abs(measured - band), measured))
        vctrl, frequency = (np.asarray(values) for values in self.curves[nearest])
        curve = PchipInterpolator(vctrl, frequency, extrapolate=False)
        shift = self.middle_hz[band] - float(curve(self.middle_v)) if band != nearest else 0.0
        return vctrl, frequency + shift

    def frequency(self, band, vctrl):
        """Frequency in Hz; beyond the measured points the end slope continues."""
        points, values = self._shape(band)
        vctrl = np.asarray(vctrl, dtype=float)
        inside = PchipInterpolator(points, values, extrapolate=False)(np.clip(vctrl, points[0], points[-1]))
        low_slope = (values[1] - values[0]) / (points[1] - points[0])
        high_slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
        below = values[0] + low_slope * (vctrl - points[0])
        above = values[-1] + high_slope * (vctrl - points[-1])
        return np.where(vctrl < points[0], below, np.where(vctrl > points[-1], above, inside))

    def gain(self, band, vctrl):
        """Local slope in Hz/V."""
        step = 1e-3
        return (self.frequency(band, np.asarray(vctrl) + step) - self.frequency(band, np.asarray(vctrl) - step)) / (2 * step)


class BandTuning(Tuning):
    """Tuning curve of one band alone, for a loop that is already running in it. No middle-tap
    frequency is known, so every other band has no frequency instead of a borrowed shape."""

    def __init__(self, band, vctrl, frequency):
        self.middle_v, self.middle_hz = None, None
        self.curves = _checked_curves({band: (vctrl, frequency)})

    def _shape(self, band):
        if band not in self.curves:
            raise ParameterError(f"band {band} has no tuning curve, only band {next(iter(self.curves))} was measured")
        return super()._shape(band)


def _checked_curves(curves):
    checked = {}
    for band, (vctrl, frequency) in curves.items():
        vctrl, frequency = _finite("curve", vctrl), _finite("curve", frequency)
        if len(vctrl) < 3 or vctrl.shape != frequency.shape or np.any(np.diff(vctrl) <= 0):
            raise ParameterError(f"band {band}: need three or more rising control points")
        if np.any(np.diff(frequency) <= 0):
            raise ParameterError(f"band {band}: frequency does not rise with vctrl")
        checked[int(band)] = (list(vctrl), list(frequency))
    if not checked:
        raise ParameterError("no measured tuning curve")
    return checked


@dataclass
class Pump:
    """Up and down currents of each trim code at the lock point, in amperes."""
    up_a: list
    down_a: list

    def __post_init__(self):
        self.up_a, self.down_a = list(_finite("up_a", self.up_a)), list(_finite("down_a", self.down_a))
        if len(self.up_a) != CODES or len(self.down_a) != CODES:
            raise ParameterError(f"need {CODES} up and {CODES} down currents")
        if min(self.up_a + self.down_a) <= 0:
            raise ParameterError("a pump current is not positive")

    def current(self, code):
        return 0.5 * (self.up_a[code] + self.down_a[code])


@dataclass
class Filter:
    """Series R and C1 from vctrl, and every capacitance on vctrl itself: the drawn C2, the core's
    varactor load and the pump's own load."""
    r_ohm: float
    c1_f: float
    c2_f: float
    c_vctrl_f: float

    def __post_init__(self):
        if min(self.r_ohm, self.c1_f, self.c2_f) <= 0 or self.c_vctrl_f < 0:
            raise ParameterError(f"filter {self} has a value that is not positive")

    @property
    def c_shunt_f(self):
        return self.c2_f + self.c_vctrl_f


@dataclass
class Detector:
    """PFD: overlap of up and dn in lock, and the phase window. window_fail is raised window_delay_s
    after a reference edge whose fb edge lies more than window_s away from it."""
    reset_pulse_s: float
    window_s: float
    window_delay_s: float


@dataclass
class Divider:
    """Delay from a tank edge to the fb edge it makes, and the rate at which fb runs before the tank
    starts, when the CML divide-by-2 free-runs."""
    delay_s: float
    free_running_fb_hz: float


@dataclass
class Varactor:
    """How a vctrl step reaches the frequency, as shares of its change at DC.

    immediate_share comes at once and the rest follows with tau_s, but for slow_share, which the
    varactor bias pins take back while their filters hold it and give back with slow_tau_s. Parameter
    files written before the slow share was measured read as having none.
    """
    immediate_share: float = 0.81
    tau_s: float = 5e-9
    slow_share: float = 0.0
    slow_tau_s: float = 0.0

    def __post_init__(self):
        self.check()

    def check(self):
        values = [self.immediate_share, self.tau_s, self.slow_share, self.slow_tau_s]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise ParameterError(f"varactor {self} holds a value that is not a number")
        _finite("varactor", values)
        if not 0 < self.immediate_share <= 1 or self.tau_s <= 0:
            raise ParameterError(f"varactor {self} needs an immediate share in (0, 1] and a positive tau_s")
        if not -1 < self.slow_share < 1 or self.immediate_share + self.slow_share > 1:
            raise ParameterError(f"varactor {self} leaves the delayed share below zero")
        if self.slow_share and self.slow_tau_s <= self.tau_s:
            raise ParameterError(f"varactor {self} has a slow share that is not slower than tau_s")

    @property
    def fast_share(self):
        return 1 - self.immediate_share - self.slow_share


@dataclass
class NoiseSource:
    """One noise source as a spectrum against offset frequency.

    kind sets where it enters the loop:
      output: open-loop oscillator phase noise, rad^2/Hz at the output
      input: phase noise at the PFD input, rad^2/Hz in reference-rate radians
      pump: current noise into vctrl, A^2/Hz, averaged over the reference cycle
      resistor: voltage noise in series with the zero resistor, V^2/Hz
    """
    kind: str
    offsets_hz: list
    psd: list

    def __post_init__(self):
        if self.kind not in ("output", "input", "pump", "resistor"):
            raise ParameterError(f"unknown noise kind {self.kind!r}")
        self.offsets_hz, self.psd = list(_finite("offsets_hz", self.offsets_hz)), list(_finite("psd", self.psd))
        if len(self.offsets_hz) != len(self.psd) or len(self.psd) < 1 or min(self.psd) < 0:
            raise ParameterError("noise spectrum needs equal lists of offsets and non-negative densities")

    def at(self, offsets_hz):
        """Density at each offset, log-log interpolated, held flat past the ends."""
        if len(self.psd) == 1:
            return np.full_like(np.asarray(offsets_hz, dtype=float), self.psd[0])
        log_psd = np.log(np.maximum(self.psd, 1e-300))
        return np.exp(np.interp(np.log(offsets_hz), np.log(self.offsets_hz), log_psd))


@dataclass
class LoopParameters:
    corner: str
    vdd: float
    tuning: Tuning
    pump: Pump
    filter: Filter
    detector: Detector
    divider: Divider
    startup_s: float
    taps_v: list
    varactor: Varactor = field(default_factory=Varactor)
    noise: dict = field(default_factory=dict)
    ref_hz: float = 200e6
    ratio: int = 32

    @property
    def target_hz(self):
        return self.ref_hz * self.ratio

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        try:
            data["tuning"]["curves"] = {int(band): curve for band, curve in data["tuning"]["curves"].items()}
            return cls(**{**data,
                          "tuning": Tuning(**data["tuning"]),
                          "pump": Pump(**data["pump"]),
                          "filter": Filter(**data["filter"]),
                          "detector": Detector(**data["detector"]),
                          "divider": Divider(**data["divider"]),
                          "varactor": Varactor(**data["varactor"]),
                          "noise": {name: NoiseSource(**source) for name, source in data["noise"].items()}})
        except (KeyError, TypeError) as error:
            raise ParameterError(f"parameters are incomplete or garbled: {error}") from error
