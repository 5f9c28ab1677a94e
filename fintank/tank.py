"""Oscillator tuning measurements"""

import numpy as np
from scipy.optimize import least_squares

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


def held_points(vctrl, frequency, offset):
    """Control voltages at which the curve lies offset below and above its middle-tap frequency, so
    that the band's middle tap is offset away from the frequency held there."""
    vctrl, frequency = _curve(vctrl, frequency)
    if offset <= 0:
        raise MeasurementError(f"offset {offset} must be positive")
    middle = frequency[len(frequency) // 2]
    return crossing(vctrl, frequency, middle - offset), crossing(vctrl, frequency, middle + offset)


def pair_drift(found):
    """Largest shift, in either direction, between a cold end and a hot end of temperature at any pair of
    supply ends. found maps (temp, vdd) to the frequency held there, for two temperatures and two supplies."""
    temps = sorted({temp for temp, _ in found})
    supplies = sorted({vdd for _, vdd in found})
    if len(temps) != 2 or len(supplies) != 2 or len(found) != 4:
        raise MeasurementError(f"need every pair of two temperatures and two supplies, got {sorted(found)}")
    values = np.array(list(found.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a held frequency is not finite")
    cold, hot = temps
    return max(abs(found[(hot, high)] - found[(cold, low)]) for low in supplies for high in supplies)


def pushing(low, high, step_v):
    """Magnitude of the frequency's slope with supply, from frequencies step_v below and above."""
    if step_v <= 0:
        raise MeasurementError(f"supply step {step_v} V is not positive")
    if not (np.isfinite(low) and np.isfinite(high)):
        raise MeasurementError("a pushed frequency is not finite")
    return abs(high - low) / (2 * step_v)


def cycle_frequency(crossings):
    """Frequency of each cycle between rising crossings, at the middle of the cycle."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or len(crossings) < 3 or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("need three or more rising crossings in order")
    return (crossings[1:] + crossings[:-1]) / 2, 1 / np.diff(crossings)


def step_response(time, response, step_time, guard):
    """Share of a control step's frequency change that comes at once, and the time constant of the rest.

    response is the frequency change at each time from a step at step_time. The points from guard after
    the step on are fitted with F (1 - (1 - share) exp(-(t - step_time) / tau)). Returns share, tau and F.
    """
    time, response = np.asarray(time, dtype=float), np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or not np.all(np.isfinite(response)):
        raise MeasurementError("need equal 1-D arrays of finite times and responses")
    after = time >= step_time + guard
    if after.sum() < 8:
        raise MeasurementError(f"only {after.sum()} points after the step and its guard")
    t, y = time[after] - step_time, response[after]
    final = np.mean(y[-max(3, len(y) // 10):])
    if final == 0:
        raise MeasurementError("the step moved the frequency by nothing")

    def residual(values):
        share, tau, scale = values
        return scale * (1 - (1 - share) * np.exp(-t / tau)) - y

    span = t[-1] - t[0]
    fitted = least_squares(residual, [0.8, span / 5, final], bounds=([0, span / 1e3, -np.inf], [1.5, 10 * span, np.inf]))
    if not fitted.success:
        raise MeasurementError(f"the step response did not fit: {fitted.message}")
    share, tau, scale = fitted.x
    return float(share), float(tau), float(scale)


def slow_share(settled_hz_per_v, pin_moves, pin_gains):
    """Share of a control step's frequency change that the varactor bias pins take back while they hold
    their own move, and that their filters return later.

    settled_hz_per_v is the step's change per volt once the fast part has settled, pin_moves the move
    of each pin per volt of step at that time, and pin_gains the tank's gain to each pin in Hz/V. The
    pins' part is the sum of move times gain, and the change at DC is the settled one less that part.
    Returns the share and the pins' part of each pin in Hz/V of control step.
    """
    if not pin_moves or set(pin_moves) != set(pin_gains):
        raise MeasurementError(f"pin moves for {sorted(pin_moves)} and gains for {sorted(pin_gains)} do not match")
    values = [settled_hz_per_v, *pin_moves.values(), *pin_gains.values()]
    if not all(isinstance(value, (int, float, np.number)) and not isinstance(value, bool) and np.isfinite(value)
               for value in values):
        raise MeasurementError("a settled change, pin move or pin gain is not a finite number")
    if settled_hz_per_v == 0:
        raise MeasurementError("the step moved the frequency by nothing")
    parts = {pin: float(pin_moves[pin] * pin_gains[pin]) for pin in pin_moves}
    direct = settled_hz_per_v - sum(parts.values())
    if direct == 0 or np.sign(direct) != np.sign(settled_hz_per_v):
        raise MeasurementError(f"the pins take back {sum(parts.values()) / 1e6:.4g} MHz/V of a settled "
                               f"{settled_hz_per_v / 1e6:.4g} MHz/V, which leaves no change at DC of the same sign")
    return -sum(parts.values()) / direct, parts


def slow_time_constant(parts, time_constants):
    """One time constant for the slow share, each pin's own weighted by its part of the share, so that
    the slow error's area over time is kept."""
    if not parts or set(parts) != set(time_constants):
        raise MeasurementError(f"parts for {sorted(parts)} and time constants for {sorted(time_constants)} do not match")
    weights = np.array([parts[pin] for pin in parts], dtype=float)
    taus = np.array([time_constants[pin] for pin in parts], dtype=float)
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(taus))) or np.any(taus <= 0):
        raise MeasurementError("a part is not finite or a time constant is not positive")
    if not (np.all(weights >= 0) or np.all(weights <= 0)) or not np.any(weights):
        raise MeasurementError("the pins take back the step in opposite directions, so no one time constant holds")
    return float(np.sum(weights * taus) / np.sum(weights))


def pin_time_constant(frequency, impedance, tolerance=0.05):
    """R, C and R C of a node that a resistor holds against a capacitor, from its impedance.

    The admittance is fitted with G + j 2 pi f C by least squares on the error relative to each point's
    own admittance, so that G comes from the points below the corner, where it shows. A point off the
    fit by more than tolerance raises, since the node then has more than one pole in the sweep.
    """
    frequency, impedance = np.asarray(frequency, dtype=float), np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or impedance.shape != frequency.shape or len(frequency) < 3:
        raise MeasurementError("need equal 1-D arrays of three or more frequencies and impedances")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(frequency <= 0):
        raise MeasurementError("a frequency or impedance is not finite, or a frequency is not positive")
    if np.any(impedance == 0):
        raise MeasurementError("the node reads no impedance")
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    columns = np.stack([1 / admittance, 1j * omega / admittance], axis=1)
    rows = np.concatenate([columns.real, columns.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(rows, np.concatenate([np.ones(len(omega)), np.zeros(len(omega))]),
                                                     rcond=None)
    if conductance <= 0 or capacitance <= 0:
        raise MeasurementError(f"the node reads {conductance:.3g} S and {capacitance:.3g} F, not a resistor and a capacitor")
    misfit = np.abs(conductance + 1j * omega * capacitance - admittance) / np.abs(admittance)
    if misfit.max() > tolerance:
        worst = int(np.argmax(misfit))
        raise MeasurementError(f"the admittance is {100 * misfit[worst]:.1f} % off a single pole at "
                               f"{frequency[worst]:.3g} Hz")
    return float(1 / conductance), float(capacitance), float(capacitance / conductance)
