"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _trace(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError(f"time and value must be equal 1-D arrays of two or more points, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level in one direction, interpolated linearly."""
    t, v = _trace(t, v)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, start=None):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising crossings of {level} V, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def amplitude(t, v, start=None):
    """Half the peak-to-peak of v after start."""
    t, v = _trace(t, v)
    kept = v[t >= start] if start is not None else v
    if len(kept) < 2:
        raise MeasurementError("no points after start")
    return (kept.max() - kept.min()) / 2


def phase_offsets(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time after it (positive when fb lags).

    A reference edge with no feedback edge within half a reference period has no offset and raises,
    since the loop has then slipped a cycle or stopped.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasurementError("too few edges for a phase offset")
    period = np.median(np.diff(ref_edges))
    nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    offsets = nearest - ref_edges
    if np.any(np.abs(offsets) > period / 2):
        raise MeasurementError("a reference edge has no feedback edge within half a period")
    return offsets


def cycle_means(t, v, edges):
    """Mean of v over each interval between consecutive edges."""
    t, v = _trace(t, v)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasurementError("edges lie outside the trace")
    grid = np.union1d(t, edges)
    values = np.interp(grid, t, v)
    area = np.concatenate([[0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, grid, area)
    return np.diff(at_edges) / np.diff(edges)


def locked(offsets, vctrl_means, cycles=20, window=50e-12, drift=5e-3, start=200e-12):
    """The lock criterion: started at least start off, then every offset of the last cycles within
    window, and vctrl's cycle means within drift of each other over them."""
    offsets, vctrl_means = np.asarray(offsets, dtype=float), np.asarray(vctrl_means, dtype=float)
    if len(offsets) < cycles + 1 or len(vctrl_means) < cycles:
        raise MeasurementError(f"{len(offsets)} offsets and {len(vctrl_means)} vctrl means, too few for {cycles} cycles")
    started_off = abs(offsets[0]) >= start
    settled = np.all(np.abs(offsets[-cycles:]) <= window)
    still = np.ptp(vctrl_means[-cycles:]) < drift
    return bool(started_off and settled and still)


def spur_dbc(t, vctrl, f_ref, kvco):
    """Reference spur of the oscillator, from vctrl's ripple at f_ref and the gain kvco in Hz/V.

    The ripple's fundamental is taken by a DFT over the whole reference cycles at the end of the
    trace. A sinusoidal ripple of amplitude A gives narrow-band FM of index kvco A / f_ref, whose
    first sidebands lie at half that index relative to the carrier.
    """
    t, vctrl = _trace(t, vctrl)
    if f_ref <= 0 or kvco <= 0:
        raise MeasurementError("f_ref and kvco must be positive")
    period = 1 / f_ref
    cycles = int(np.floor((t[-1] - t[0]) / period))
    if cycles < 2:
        raise MeasurementError("fewer than two reference cycles")
    grid = np.linspace(t[-1] - cycles * period, t[-1], cycles * 256, endpoint=False)
    samples = np.interp(grid, t, vctrl)
    ripple = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * f_ref * grid)))
    index = kvco * ripple / f_ref
    return 20 * np.log10(max(index / 2, 1e-15))


def overlap_pct(bands):
    """Least overlap of two adjacent bands as a share of the narrower one, in percent.

    bands holds (f_low, f_high) for each band code. Bands that do not meet give a negative share.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or len(bands) < 2:
        raise MeasurementError("need two or more bands of (f_low, f_high)")
    if not np.all(np.isfinite(bands)) or np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasurementError("a band is empty or not finite")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        shares.append(100 * shared / min(high_a - low_a, high_b - low_b))
    return min(shares)


def supply_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply of voltage vdd over [start, stop]. ngspice gives a source's
    current flowing into its positive node, so drawn current is negative."""
    t, current = _trace(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("power window lies outside the trace")
    mean = cycle_means(t, current, [start, stop])[0]
    return -vdd * mean
