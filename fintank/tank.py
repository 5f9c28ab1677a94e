"""Oscillator tuning measurements"""

import numpy as np

from fintank.measure import MeasurementError


def _curve(vctrl, frequency):
    vctrl, frequency = np.asarray(vctrl, dtype=float), np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 2:
        raise MeasurementError(f"need equal 1-D control and frequency arrays of two or more points, "
                               f"got {vctrl.shape} and {frequency.shape}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("tuning curve holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("control voltages do not increase")
    return vctrl, frequency


def slopes(vctrl, frequency):
    """Slope of each interval between adjacent control points."""
    vctrl, frequency = _curve(vctrl, frequency)
    return np.diff(frequency) / np.diff(vctrl)


def tuning(vctrl, frequency):
    """Reach, peak slope and slope error of one band's curve.

    The points must be an odd number with the middle tap in the middle. Reach is measured from the
    middle-tap frequency to each end. The slope error is the worst ratio, less one, of an interval's
    slope to the chord of the half (lower or upper) that holds it, in percent.
    """
    vctrl, frequency = _curve(vctrl, frequency)
    if len(vctrl) % 2 == 0:
        raise MeasurementError(f"{len(vctrl)} points have no middle tap")
    middle = len(vctrl) // 2
    local = slopes(vctrl, frequency)
    errors = []
    for start, stop, part in ((0, middle, local[:middle]), (middle, len(vctrl) - 1, local[middle:])):
        chord = (frequency[stop] - frequency[start]) / (vctrl[stop] - vctrl[start])
        if chord <= 0:
            raise MeasurementError("a half of the tuning curve does not rise, so its slope error is undefined")
        errors.append(np.max(np.abs(part / chord - 1)))
    return {
        "middle": frequency[middle],
        "below": frequency[middle] - frequency[0],
        "above": frequency[-1] - frequency[middle],
        "kvco_max": local.max(),
        "slope_error_pct": 100 * max(errors),
    }


def crossing(vctrl, frequency, target):
    """Control voltage at which the curve first reaches target, interpolated linearly."""
    vctrl, frequency = _curve(vctrl, frequency)
    above = frequency >= target
    index = np.flatnonzero(above[1:] != above[:-1])
    if not len(index):
        raise MeasurementError(f"the curve ({frequency.min():.6g} to {frequency.max():.6g}) never reaches {target:.6g}")
    i = index[0]
    share = (target - frequency[i]) / (frequency[i + 1] - frequency[i])
    return vctrl[i] + share * (vctrl[i + 1] - vctrl[i])


def slope_at(vctrl, frequency, target):
    """Local slope of the interval in which the curve reaches target."""
    vctrl, frequency = _curve(vctrl, frequency)
    point = crossing(vctrl, frequency, target)
    i = min(np.searchsorted(vctrl, point, side="right") - 1, len(vctrl) - 2)
    return (frequency[i + 1] - frequency[i]) / (vctrl[i + 1] - vctrl[i])


def correction_end(target, held):
    """End of the control range ("low" or "high") toward which the loop must pull a frequency that has
    moved to held, to bring it back to target."""
    if not (np.isfinite(target) and np.isfinite(held)):
        raise MeasurementError("target and held frequency must be finite")
    return "high" if held < target else "low"


def reach_margin(end, target, held):
    """Reach left past target once the frequency at the held control voltage has moved to held.

    end is the band's frequency at the end of the control range that correction_end names. A negative
    margin means the band can no longer reach target.
    """
    values = np.array([end, target, held], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("band end, target and held frequency must be finite")
    return end - target if correction_end(target, held) == "high" else target - end


def loop_gain(frequency, y_on, y_off):
    """Small-signal loop gain at start-up and the frequency at which it is taken.

    y_on and y_off are the complex admittances across the tank with the core biased and with its bias
    off. The gain is the pair's negative conductance, Re(y_off) - Re(y_on), over the tank's loss
    conductance Re(y_off), at the resonance of the biased tank (where Im(y_on) rises through zero).
    """
    frequency = np.asarray(frequency, dtype=float)
    y_on, y_off = np.asarray(y_on, dtype=complex), np.asarray(y_off, dtype=complex)
    if frequency.ndim != 1 or y_on.shape != frequency.shape or y_off.shape != frequency.shape or len(frequency) < 2:
        raise MeasurementError("frequency and admittances must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(y_on)) and np.all(np.isfinite(y_off))):
        raise MeasurementError("an admittance or frequency is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    susceptance = y_on.imag
    index = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if not len(index):
        raise MeasurementError("the biased tank has no resonance in the swept range")
    i = index[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    resonance = frequency[i] + share * (frequency[i + 1] - frequency[i])
    loss = np.interp(resonance, frequency, y_off.real)
    net = np.interp(resonance, frequency, y_on.real)
    if loss <= 0:
        raise MeasurementError("the unbiased tank shows no loss at resonance")
    return resonance, (loss - net) / loss
