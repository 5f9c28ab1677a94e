"""Impulse sensitivity and phase noise"""

from dataclasses import dataclass

import numpy as np


class IsfError(ValueError):
    pass


def _array(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 1:
        raise IsfError(f"{name} must be a 1-D array with values")
    if not np.all(np.isfinite(values)):
        raise IsfError(f"{name} holds a value that is not finite")
    if length is not None and len(values) != length:
        raise IsfError(f"{name} has {len(values)} values, {length} wanted")
    return values


def kick_phases(crossings, kicks):
    """Phase of each kick in rad, 0 at the rising zero crossing of the differential tank voltage
    that precedes it, from the run without kicks."""
    crossings, kicks = _array("crossings", crossings), _array("kicks", kicks)
    if len(crossings) < 3 or np.any(np.diff(crossings) <= 0):
        raise IsfError("need three or more rising crossings in time order")
    index = np.searchsorted(crossings, kicks) - 1
    if np.any(index < 0) or np.any(index >= len(crossings) - 1):
        raise IsfError("a kick lies outside the crossings")
    period = crossings[index + 1] - crossings[index]
    return 2 * np.pi * (kicks - crossings[index]) / period


def kick_advances(plain, kicked, kicks, settled=2, guard=0.0):
    """Time by which each kick moves the kicked run's crossings ahead of the plain run's (positive
    when the kicked run leads). A kick's advance is read from the last crossings before the next
    kick, after the amplitude has recovered, less the advance just before it. Crossings within guard
    of a kick are left out, since the kick's own pulse moves them."""
    plain, kicked, kicks = _array("plain", plain), _array("kicked", kicked), _array("kicks", kicks)
    count = min(len(plain), len(kicked))
    plain, kicked = plain[:count], kicked[:count]
    if count < 3:
        raise IsfError("too few crossings")
    period = np.median(np.diff(plain))
    advance = plain - kicked
    if np.any(np.abs(advance) > period / 4):
        raise IsfError("the kicked run slipped by more than a quarter cycle; the kicks are too large")
    if np.any(np.diff(kicks) <= 0):
        raise IsfError("kicks are not in time order")

    # Advance before each kick and once settled, before the next one
    ends = np.append(kicks[1:], plain[-1] + period / 2)
    advances = []
    for kick, end in zip(kicks, ends):
        before = advance[plain < kick - guard]
        after = advance[(plain > kick + guard) & (plain < end - guard)]
        if len(before) < 1 or len(after) < settled + 2:
            raise IsfError(f"kick at {kick:.4e} s has too few crossings around it")
        advances.append(after[-settled:].mean() - before[-1])
    return np.array(advances)


@dataclass
class Isf:
    """Gamma(x) = dc + sum of cosines[n-1] cos(n x) + sines[n-1] sin(n x)."""
    dc: float
    cosines: tuple
    sines: tuple

    @classmethod
    def fit(cls, phases, values, harmonics=3):
        phases, values = _array("phases", phases), _array("values", values, len(_array("phases", phases)))
        if len(values) < 2 * harmonics + 3:
            raise IsfError(f"{len(values)} samples are too few for {harmonics} harmonics")

        # Refuse samples that leave a gap of more than a quarter cycle
        ordered = np.sort(np.mod(phases, 2 * np.pi))
        gaps = np.diff(np.append(ordered, ordered[0] + 2 * np.pi))
        if gaps.max() > np.pi / 2:
            raise IsfError(f"the samples leave a gap of {gaps.max():.2f} rad in the cycle")

        columns = [np.ones_like(phases)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * phases), np.sin(n * phases)]
        solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
        return cls(float(solution[0]), tuple(solution[1::2]), tuple(solution[2::2]))

    def __call__(self, phases):
        phases = np.asarray(phases, dtype=float)
        value = np.full_like(phases, self.dc)
        for n, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(n * phases) + b * np.sin(n * phases)
        return value

    @property
    def rms(self):
        return float(np.sqrt(self.dc ** 2 + 0.5 * np.sum(np.square(self.cosines)) + 0.5 * np.sum(np.square(self.sines))))


def phase_noise(gamma, white, flicker, flicker_hz, q_max, offsets):
    """One-sided phase noise S_phi in rad^2/Hz of an oscillator at the given offsets.

    gamma, white and flicker hold, at each of M evenly spaced phases of the cycle, the ISF and the
    one-sided densities (A^2/Hz) of the noise current into the tank: its white part, and its flicker
    part at flicker_hz, which falls as 1/f. The phase follows dphi/dt = Gamma i / q_max, so

        S_phi(f) = [ mean(Gamma^2 white) + (mean(Gamma sqrt(flicker)))^2 flicker_hz / f ] / (q_max^2 (2 pi f)^2)

    The white part is cyclostationary noise of a modulated density. The flicker part is slow against
    the cycle, so only the mean of Gamma weighted by its amplitude converts it. L(f) is half of
    S_phi, which is the form Gamma_rms^2 i^2 / (2 q_max^2 (2 pi f)^2) of Hajimiri and Lee.
    """
    gamma = _array("gamma", gamma)
    white = _array("white", white, len(gamma))
    flicker = _array("flicker", flicker, len(gamma))
    offsets = _array("offsets", offsets)
    if np.any(white < 0) or np.any(flicker < 0):
        raise IsfError("a noise density is negative")
    if q_max <= 0 or flicker_hz <= 0 or np.any(offsets <= 0):
        raise IsfError("q_max, flicker_hz and the offsets must be positive")
    white_part = np.mean(gamma ** 2 * white)
    flicker_part = np.mean(gamma * np.sqrt(flicker)) ** 2 * flicker_hz / offsets
    return (white_part + flicker_part) / (q_max ** 2 * (2 * np.pi * offsets) ** 2)


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided phase noise."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise IsfError("phase noise must be positive and finite")
    return 10 * np.log10(s_phi / 2)


def band_power(frequencies, density, low, high):
    """Integral of a one-sided density over [low, high], trapezoidal on the given points."""
    frequencies, density = _array("frequencies", frequencies), _array("density", density, len(_array("frequencies", frequencies)))
    if np.any(np.diff(frequencies) <= 0):
        raise IsfError("frequencies do not rise")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise IsfError(f"band {low:g} to {high:g} Hz lies outside the points")
    grid = np.union1d(frequencies[(frequencies > low) & (frequencies < high)], [low, high])
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def edge_phase_noise(offsets, baseband, white_variance, ref_hz):
    """Phase noise in rad^2/Hz of reference-rate radians, of edges at ref_hz that carry a timing noise
    of one-sided density baseband (s^2/Hz, below ref_hz / 2) and a wideband variance white_variance
    (s^2, from the noise above ref_hz / 2, which aliases flat when the edge samples it):

        S_phi(f) = (2 pi ref_hz)^2 (baseband(f) + white_variance / (ref_hz / 2))
    """
    offsets = _array("offsets", offsets)
    baseband = _array("baseband", baseband, len(offsets))
    if white_variance < 0 or np.any(baseband < 0) or ref_hz <= 0:
        raise IsfError("variance, densities and rate must not be negative")
    if np.any(offsets <= 0) or np.any(offsets > ref_hz / 2):
        raise IsfError("offsets must lie between 0 and half the reference rate")
    return (2 * np.pi * ref_hz) ** 2 * (baseband + white_variance / (ref_hz / 2))
