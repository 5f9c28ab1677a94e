"""Divider chain measurements"""

import numpy as np

from fintank.measure import MeasurementError, crossings


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges do not increase")
    return edges


def _window(t, v, start):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if start is not None:
        keep = t >= start
        t, v = t[keep], v[keep]
    return t, v


def interval_counts(input_edges, output_edges):
    """Input edges in each interval [a, b) between consecutive output edges that lie inside the input's span."""
    input_edges = _edges(input_edges, "input")
    output_edges = _edges(output_edges, "output")
    if len(input_edges) < 2:
        return np.array([], dtype=int)
    inside = output_edges[(output_edges >= input_edges[0]) & (output_edges <= input_edges[-1])]
    starts = np.searchsorted(input_edges, inside, side="left")
    return np.diff(starts)


def divides(input_edges, output_edges, ratio, minimum=3):
    """Whether the output has exactly one edge for every ratio input edges.

    The input must span at least minimum + 1 output periods, or there are too few edges to decide
    and this raises. Every whole output period inside the input's span must then hold exactly ratio
    input edges, and there must be at least minimum such periods; an output that stops, slips or
    divides by another number fails.
    """
    if ratio < 1 or minimum < 1:
        raise MeasurementError("ratio and minimum must be positive")
    input_edges = _edges(input_edges, "input")
    if len(input_edges) < (minimum + 1) * ratio + 1:
        raise MeasurementError(f"{len(input_edges)} input edges, too few to decide a division by {ratio} "
                               f"over {minimum} output periods")
    counts = interval_counts(input_edges, output_edges)
    return bool(len(counts) >= minimum and np.all(counts == ratio))


def phases(t, v, level, start=None):
    """High and low times of every whole phase of v about level after start."""
    t, v = _window(t, v, start)
    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)
    highs = [fall - rise for rise in rising for fall in falling[falling > rise][:1]]
    lows = [rise - fall for fall in falling for rise in rising[rising > fall][:1]]
    if len(highs) < 2 or len(lows) < 2:
        raise MeasurementError(f"{len(highs)} high and {len(lows)} low phases about {level} V, too few")
    return np.array(highs), np.array(lows)


def duty_cycles(t, v, level, start=None):
    """Duty cycle of every whole cycle of v about level after start, in percent, each from a rising
    crossing to the next."""
    t, v = _window(t, v, start)
    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)
    duties = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise MeasurementError("a cycle holds other than one falling crossing")
        duties.append(100 * (fall[0] - first) / (second - first))
    if len(duties) < 2:
        raise MeasurementError(f"{len(duties)} whole cycles about {level} V, too few for a duty cycle")
    return np.array(duties)


def worst_distance(values, centre):
    """The largest distance of any value from centre."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(np.max(np.abs(values - centre)))


def capacitance(frequency, current, voltage):
    """Capacitance of an admittance from its complex current and voltage at frequency."""
    current, voltage = complex(current), complex(voltage)
    if frequency <= 0 or voltage == 0 or not (np.isfinite(current) and np.isfinite(voltage)):
        raise MeasurementError("need a positive frequency, a finite current and a non-zero voltage")
    return (current / voltage).imag / (2 * np.pi * frequency)
