"""Detector and pump measurements"""

import numpy as np

from fintank.measure import MeasurementError, cycle_means


def _trace(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError(f"time and value must be equal 1-D arrays of two or more points, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasurementError("trace is not finite or its time does not increase")
    return t, v


def two_level_program(first, second, settle, cycles):
    """fb offsets of a run that holds first for settle cycles and then cycles measured ones, turns to
    second in one cycle that is not measured, and holds it for cycles measured ones. Returns the
    offsets and the (first, last) measured cycle of each level."""
    if settle < 0 or cycles < 1:
        raise MeasurementError(f"{settle} settling and {cycles} measured cycles a level")
    program = [first] * (settle + cycles) + [second] * (1 + cycles)
    return program, (settle, settle + cycles - 1), (settle + cycles + 1, settle + 2 * cycles)


def up_down_currents(vctrl, dn, net, level, vdd, tolerance=1e-3):
    """Up and down currents at one held vctrl from a DC sweep's points. net is the pump's output
    current. Up alone (dn low) gives the up current, and both on give up less down."""
    vctrl, dn, net = (np.asarray(trace, dtype=float) for trace in (vctrl, dn, net))
    if vctrl.ndim != 1 or not vctrl.shape == dn.shape == net.shape:
        raise MeasurementError(f"sweep columns of unequal shapes {vctrl.shape}, {dn.shape} and {net.shape}")
    at_level = np.abs(vctrl - level) < tolerance
    currents = []
    for dn_level in (0.0, vdd):
        rows = np.flatnonzero(at_level & (np.abs(dn - dn_level) < tolerance))
        if len(rows) != 1 or not np.isfinite(net[rows[0]]):
            raise MeasurementError(f"{len(rows)} finite sweep points at vctrl {level:.3f} V with dn at {dn_level:.2f} V")
        currents.append(net[rows[0]])
    up, both = currents
    return up, up - both


def cycle_bounds(edges, first, last, period):
    """Bounds of cycles first to last, each centred on its edge, so that pulses near an edge fall inside one cycle."""
    edges = np.asarray(edges, dtype=float)
    if not 0 <= first <= last < len(edges):
        raise MeasurementError(f"cycles {first} to {last} wanted from {len(edges)} edges")
    if period <= 0 or np.any(np.diff(edges[first:last + 1]) <= 0):
        raise MeasurementError("edges must increase and the period must be positive")
    return np.append(edges[first:last + 1] - period / 2, edges[last] + period / 2)


def cycle_charges(t, current, bounds):
    """Charge that current carries in each interval between bounds."""
    bounds = np.asarray(bounds, dtype=float)
    return cycle_means(t, current, bounds) * np.diff(bounds)


def zero_crossing(low, high):
    """Where charge reaches zero on the line through two (offset, charge) points, and the line's slope.

    The slope must be positive: a later fb gives the pump more up charge.
    """
    (x_low, q_low), (x_high, q_high) = low, high
    if not all(np.isfinite([x_low, q_low, x_high, q_high])) or x_high <= x_low:
        raise MeasurementError(f"offsets {x_low} and {x_high} must be finite and increasing")
    slope = (q_high - q_low) / (x_high - x_low)
    if not slope > 0:
        raise MeasurementError(f"charge {q_low:.3g} C at {x_low:.3g} s is not below {q_high:.3g} C at {x_high:.3g} s")
    return x_low - q_low / slope, slope


def overlap(t, first, second, level, bounds):
    """Mean time in each cycle between bounds that first and second are both above level."""
    t, first = _trace(t, first)
    _, second = _trace(t, second)
    both = ((first > level) & (second > level)).astype(float)
    return float(np.mean(cycle_means(t, both, bounds) * np.diff(bounds)))


def sampled(t, v, edges, level):
    """Logic value of v at each of edges, as a flip-flop clocked there would take it."""
    t, v = _trace(t, v)
    edges = np.asarray(edges, dtype=float)
    if not len(edges) or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasurementError("sampling edges lie outside the trace")
    return np.interp(edges, t, v) > level


def settling_time(t, v, target, tolerance, start, stop):
    """Time from start until v stays within tolerance (a share of |target|) of target up to stop.

    target may be a trace of its own, for a reference that moves. A trace still outside at stop raises.
    """
    t, v = _trace(t, v)
    target = np.broadcast_to(np.asarray(target, dtype=float), v.shape)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("settling window lies outside the trace")
    inside = (t >= start) & (t <= stop)
    error = np.abs(v[inside] - target[inside]) > tolerance * np.abs(target[inside])
    if error[-1]:
        raise MeasurementError(f"still outside {tolerance:.1%} of the target at {stop:.3g} s")
    late = np.flatnonzero(error)
    return float(t[inside][late[-1] + 1] - start) if len(late) else 0.0
