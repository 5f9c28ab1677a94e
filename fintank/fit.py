"""Loop parameter fits"""

import numpy as np
from scipy.optimize import least_squares

from fintank import pump
from fintank.model.parameters import Tuning
from fintank.measure import MeasurementError, crossings


class FitError(MeasurementError):
    pass


def _array(name, values, dtype=float):
    values = np.asarray(values, dtype=dtype)
    if values.ndim != 1 or not len(values):
        raise FitError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds a value that is not finite")
    return values


def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    """Admittance of R in series with C1, in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def filter_rc(frequency, impedance, tolerance=0.05):
    """R, C1 and C2 of the impedance at vctrl, fitted to R + 1/sC1 in parallel with 1/sC2.

    The sweep must reach well below and well above the zero, so that both capacitances and the
    resistor show. The fit weighs every point by its own magnitude, and a fit whose rms error
    passes tolerance raises.
    """
    frequency = _array("frequency", frequency)
    admittance = 1 / _array("impedance", impedance, complex)
    if frequency.shape != admittance.shape or len(frequency) < 6 or np.any(np.diff(frequency) <= 0):
        raise FitError("need six or more increasing frequencies, each with its impedance")
    omega = 2 * np.pi * frequency

    # Start from the asymptotes
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not (total > 0 and conductance > 0 and 0 < c2 < total):
        raise FitError(f"the impedance is not a series RC with a shunt capacitor: {total:.3g} F in all, "
                       f"{c2:.3g} F and {conductance:.3g} S at the top of the sweep")
    start = np.log([1 / conductance, total - c2, c2])

    def error(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        relative = (model - admittance) / np.abs(admittance)
        return np.concatenate([relative.real, relative.imag])

    solution = least_squares(error, start, method="lm")
    r_ohm, c1_f, c2_f = np.exp(solution.x)
    rms = np.sqrt(np.mean(error(solution.x) ** 2) * 2)
    if not solution.success or rms > tolerance:
        raise FitError(f"series RC fit misses the impedance by {rms:.1%} rms")
    zero = 1 / (2 * np.pi * r_ohm * c1_f)
    if not 3 * frequency[0] < zero < frequency[-1] / 3:
        raise FitError(f"the fitted zero at {zero:.3g} Hz lies outside the sweep from {frequency[0]:.3g} "
                       f"to {frequency[-1]:.3g} Hz, so R and C1 are not both seen")
    return float(r_ohm), float(c1_f), float(c2_f)


def current_table(measured, codes=16):
    """Currents in code order from {code: current}. A missing, extra or non-positive code raises."""
    found = {int(code): float(current) for code, current in measured.items()}
    missing = sorted(set(range(codes)) - set(found))
    extra = sorted(set(found) - set(range(codes)))
    if missing or extra:
        raise FitError(f"pump table: codes {missing} missing, codes {extra} unknown")
    table = [found[code] for code in range(codes)]
    if not all(np.isfinite(current) and current > 0 for current in table):
        raise FitError(f"pump table holds a current that is not positive: {table}")
    return table


def mismatch_pct(up, down):
    """Worst up against down current over the codes, in percent of their mean, and its code."""
    up, down = _array("up", up), _array("down", down)
    if up.shape != down.shape or np.any(up <= 0) or np.any(down <= 0):
        raise FitError("need equal lists of positive up and down currents")
    shares = 100 * (up - down) / ((up + down) / 2)
    worst = int(np.argmax(np.abs(shares)))
    return float(abs(shares[worst])), worst


def on_intervals(time, value, level):
    """(start, stop) of every span in which value lies above level, from interpolated crossings.
    A span that is open at either end of the trace runs to that end."""
    time = _array("time", time)
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    if value[0] > level:
        rises = np.insert(rises, 0, time[0])
    if value[-1] > level:
        falls = np.append(falls, time[-1])
    if len(rises) != len(falls) or np.any(falls < rises):
        raise FitError("crossings of the level do not alternate")
    return np.column_stack([rises, falls])


def reset_pulse(time, up, dn, level, ref_edges, first, last, period):
    """Mean time in reference cycles first to last that up and dn are both on (above level)."""
    bounds = pump.cycle_bounds(ref_edges, first, last, period)
    up_on, dn_on = on_intervals(time, up, level), on_intervals(time, dn, level)
    overlaps = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        total = 0.0
        for up_start, up_stop in up_on:
            for dn_start, dn_stop in dn_on:
                total += max(0.0, min(up_stop, dn_stop, stop) - max(up_start, dn_start, start))
        overlaps.append(total)
    overlap = float(np.mean(overlaps))
    if not 0 < overlap < period / 2:
        raise FitError(f"up and dn overlap for {overlap * 1e12:.0f} ps a cycle")
    return overlap


def window_edges(offsets, flags):
    """Phase window on each side from a run whose fb offset steps outward: (lag, lead) in seconds.

    offsets holds each reference cycle's fb offset (positive when fb lags), flags whether that
    cycle raised window_fail. On each side the window lies halfway between the largest offset
    that left the flag low and the smallest that raised it. A flag that is raised inside a clear
    offset, or a side without both, raises.
    """
    offsets = _array("offsets", offsets)
    flags = _array("flags", flags, bool)
    if offsets.shape != flags.shape:
        raise FitError("need one flag for each offset")
    found = []
    for sign, side in ((1, "lag"), (-1, "lead")):
        chosen = sign * offsets > 0
        distance, raised = sign * offsets[chosen], flags[chosen]
        if not raised.any() or raised.all():
            raise FitError(f"{side} side: window_fail never {'rose' if not raised.any() else 'stayed low'}")
        clear, set_ = distance[~raised].max(), distance[raised].min()
        if clear > set_:
            raise FitError(f"{side} side: window_fail rose at {set_ * 1e12:.1f} ps but not at {clear * 1e12:.1f} ps")
        found.append((clear + set_) / 2)
    return tuple(found)


def window(offsets, flags):
    """The narrower side of the phase window, since the model holds one window for both."""
    return min(window_edges(offsets, flags))


def window_delay(ref_edges, flag_rises):
    """Latest rise of window_fail after its nearest reference edge."""
    ref_edges, flag_rises = _array("ref_edges", ref_edges), _array("flag_rises", flag_rises)
    nearest = ref_edges[np.abs(flag_rises[:, None] - ref_edges[None, :]).argmin(axis=1)]
    worst = float(np.max(flag_rises - nearest))
    if worst <= 0:
        raise FitError(f"window_fail rose {-worst * 1e12:.0f} ps before its reference edge")
    return worst


def path_delay(stages, spread=10e-12):
    """Delay through a chain of stages from its first edge list to its last.

    stages holds, from input to output, the edges of each stage that make the next one's edges.
    Each last-stage edge is traced back through the latest edge before it in every earlier stage,
    so each stage's delay must be shorter than its input's edge spacing. Delays that spread by
    more than spread raise, because then an edge was traced to the wrong one before it.
    """
    stages = [_array(f"stage {k}", edges) for k, edges in enumerate(stages)]
    if len(stages) < 2:
        raise FitError("need two or more stages")
    delays = []
    for edge in stages[-1]:
        start = edge
        for earlier in reversed(stages[:-1]):
            before = earlier[earlier < start]
            if not len(before):
                start = None
                break
            start = before[-1]
        if start is not None:
            delays.append(edge - start)
    if not delays:
        raise FitError("no output edge traces back to an input edge")
    delays = np.array(delays)
    if np.ptp(delays) > spread:
        raise FitError(f"path delays spread from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return float(np.mean(delays))


def curve_bands(middle_hz, target):
    """The band nearest the target at the middle tap, and its neighbour on the target's side."""
    middle_hz = _array("middle_hz", middle_hz)
    if np.any(np.diff(middle_hz) <= 0):
        raise FitError("middle-tap frequencies do not rise with the band code")
    nearest = int(np.argmin(np.abs(middle_hz - target)))
    neighbour = nearest + (1 if middle_hz[nearest] < target else -1)
    return [nearest] + ([neighbour] if 0 <= neighbour < len(middle_hz) else [])


def forced_middles(middle_hz, band, shift, target, margin):
    """Middle-tap frequencies with band moved by shift and every other band moved away from the
    target, so that a search by the middle tap settles on band.

    Each other band ends at least margin farther from the target than band, and the bands keep
    their order.
    """
    middle = _array("middle_hz", middle_hz).copy()
    if not 0 <= band < len(middle) or margin <= 0:
        raise FitError(f"band {band} of {len(middle)}, margin {margin}")
    middle[band] += shift
    reach = abs(middle[band] - target) + margin
    for other in range(band - 1, -1, -1):
        middle[other] = min(middle[other], target - reach, middle[other + 1] - margin)
    for other in range(band + 1, len(middle)):
        middle[other] = max(middle[other], target + reach, middle[other - 1] + margin)
    return middle


def force_band(tuning, band, shift, target, margin):
    """A copy of tuning in which band is moved by shift and a search by the middle tap settles on it.
    Every measured curve moves with its band's middle-tap frequency."""
    middle = forced_middles(tuning.middle_hz, band, shift, target, margin)
    moved = middle - np.asarray(tuning.middle_hz)
    curves = {measured: (list(vctrl), list(np.asarray(frequency) + moved[measured]))
              for measured, (vctrl, frequency) in tuning.curves.items()}
    return Tuning(tuning.middle_v, list(middle), curves)
