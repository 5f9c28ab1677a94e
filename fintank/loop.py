"""Closed-loop helpers"""

import re

import numpy as np

from fintank import measure

BLOCKS = ("coil", "vco_core", "div2_cml", "cml2cmos", "div16_tspc", "pfd", "cp", "loop_filter", "bias", "out_driver")


class LoopError(ValueError):
    pass


def behavioural_set(text, blocks=BLOCKS):
    """Blocks named in a comma-separated list: 'all', 'none', names, and '-name' to take one out again."""
    chosen = set()
    for word in (text or "").replace(" ", ",").split(","):
        word = word.strip().lower()
        if not word or word == "none":
            continue
        if word == "all":
            chosen.update(blocks)
        elif word.startswith("-") and word[1:] in blocks:
            chosen.discard(word[1:])
        elif word in blocks:
            chosen.add(word)
        else:
            raise LoopError(f"unknown block {word!r} in {text!r}; blocks are {', '.join(blocks)}")
    return chosen


def swap_blocks(netlist, replacements):
    """The top netlist with the instances of some blocks pointed at other subcircuits, given as
    {block: subcircuit}."""
    found = set()
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in replacements:
            block = words[-1].lower()
            found.add(block)
            line = re.sub(rf"\b{re.escape(words[-1])}\s*$", replacements[block], line)
        lines.append(line)
    missing = set(replacements) - found
    if missing:
        raise LoopError(f"no instance of {', '.join(sorted(missing))} in the top netlist")
    return "\n".join(lines) + "\n"


def band_search(frequency_of, target, bands=8):
    """Band whose frequency lies nearest the target, found by bisection on a tuning that rises with
    the band code. frequency_of(band) measures one band. Returns the band and every measurement."""
    if bands < 2 or bands & (bands - 1):
        raise LoopError(f"{bands} bands is not a power of two")
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = float(frequency_of(band))
            if not np.isfinite(measured[band]):
                raise LoopError(f"band {band} gave no finite frequency")
        return measured[band]

    # Find the highest band at or below the target
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) <= target:
            low = middle
        else:
            high = middle - 1
    candidates = [low] + ([low + 1] if low + 1 < bands else [])
    band = min(candidates, key=lambda code: abs(frequency(code) - target))
    return band, measured


def lock_voltage(v_first, f_first, v_second, f_second, target, low, high):
    """Control voltage for the target frequency on the chord of two points, clamped to [low, high],
    and the chord's slope in Hz/V."""
    values = np.array([v_first, f_first, v_second, f_second, target, low, high], dtype=float)
    if not np.all(np.isfinite(values)) or v_first == v_second or low >= high:
        raise LoopError(f"cannot interpolate a lock voltage from {values}")
    slope = (f_second - f_first) / (v_second - v_first)
    if slope == 0:
        raise LoopError("the oscillator does not tune between the two points")
    voltage = v_first + (target - f_first) / slope
    return float(np.clip(voltage, low, high)), float(slope)


def pump_code(kvco, product=150e-6 * 470e6, base=80e-6, step=10e-6, codes=16):
    """Pump code whose current times kvco lies nearest the product."""
    if not np.isfinite(kvco) or kvco <= 0:
        raise LoopError(f"oscillator gain {kvco} Hz/V is not positive")
    code = round((product / kvco - base) / step)
    return int(np.clip(code, 0, codes - 1))


def nearest_offsets(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time after it, with no check for slips."""
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or fb_edges.ndim != 1 or not len(ref_edges) or not len(fb_edges):
        raise LoopError("need reference and feedback edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise LoopError("an edge time is not finite")
    nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    return nearest - ref_edges


def settle_index(offsets, window):
    """First index from which every offset stays within the window, or None if the last does not."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not len(offsets) or not np.all(np.isfinite(offsets)):
        raise LoopError("offsets must be a non-empty list of finite values")
    outside = np.flatnonzero(np.abs(offsets) > window)
    if not len(outside):
        return 0
    if outside[-1] == len(offsets) - 1:
        return None
    return int(outside[-1] + 1)


def fit_tuning(voltages, frequencies):
    """Polynomial through two or three tuning points about the first: (v_center, f_center, slope, curve)."""
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    if voltages.shape != frequencies.shape or len(voltages) not in (2, 3):
        raise LoopError("need two or three tuning points")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise LoopError("a tuning point is not finite")
    if len(np.unique(voltages)) != len(voltages):
        raise LoopError("tuning points share a voltage")
    center = voltages[0]
    coefficients = np.polyfit(voltages - center, frequencies, len(voltages) - 1)
    curve, slope, value = (coefficients if len(coefficients) == 3 else (0.0, *coefficients))
    return float(center), float(value), float(slope), float(curve)


def fitted_voltage(fit, target, near, low, high):
    """Control voltage at which a fitted tuning gives the target, nearest to near and clamped to [low, high]."""
    center, value, slope, curve = fit
    if curve:
        roots = np.roots([curve, slope, value - target])
        roots = roots[np.abs(roots.imag) < 1e-12].real
    elif slope:
        roots = np.array([(target - value) / slope])
    else:
        roots = np.array([])
    if not len(roots):
        raise LoopError(f"the fitted tuning {fit} never reaches {target}")
    voltage = center + roots[np.argmin(np.abs(center + roots - near))]
    return float(np.clip(voltage, low, high))


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_edges[k], slow_edges[k + 1])."""
    fast_edges, slow_edges = np.asarray(fast_edges, dtype=float), np.asarray(slow_edges, dtype=float)
    if fast_edges.ndim != 1 or slow_edges.ndim != 1 or len(slow_edges) < 2:
        raise LoopError("need two or more slow edges and a list of fast edges")
    if np.any(np.diff(slow_edges) <= 0) or np.any(np.diff(fast_edges) <= 0):
        raise LoopError("edge times do not increase")
    return np.diff(np.searchsorted(fast_edges, slow_edges, side="left"))


def smooth_edges(time, signal, sliced_edges):
    """fb edges taken from a smooth signal in place of the sliced edges it makes.

    The rising zero crossings of signal, interpolated, are matched to the nearest sliced edge and moved
    by the mean delay between the two, so the result keeps the sliced edges' timing without their
    time-step quantisation. Returns the edges and the delay.
    """
    sliced_edges = np.asarray(sliced_edges, dtype=float)
    if sliced_edges.ndim != 1 or not np.all(np.isfinite(sliced_edges)):
        raise LoopError("sliced edges must be a 1-D list of finite times")
    try:
        crossings = measure.crossings(time, signal, 0.0)
    except measure.MeasurementError as error:
        raise LoopError(f"smooth signal: {error}") from error
    if len(crossings) < 2 or len(sliced_edges) < 2:
        raise LoopError(f"{len(crossings)} smooth crossings and {len(sliced_edges)} sliced edges, too few to match")
    period = np.median(np.diff(crossings))
    nearest = crossings[np.abs(crossings[None, :] - sliced_edges[:, None]).argmin(axis=1)]
    delays = sliced_edges - nearest
    if np.ptp(delays) > period / 4:
        raise LoopError(f"sliced edges do not follow the smooth signal: delays spread by {np.ptp(delays):.3g} s")
    return crossings + float(np.mean(delays)), float(np.mean(delays))


def step_error_pct(model_offsets, measured_offsets, step):
    """Largest cycle-by-cycle difference between two phase-step responses, as a percentage of the step."""
    model_offsets = np.asarray(model_offsets, dtype=float)
    measured_offsets = np.asarray(measured_offsets, dtype=float)
    if model_offsets.ndim != 1 or model_offsets.shape != measured_offsets.shape or not len(model_offsets):
        raise LoopError(f"responses of {model_offsets.shape} and {measured_offsets.shape} cycles do not pair up")
    if not (np.all(np.isfinite(model_offsets)) and np.all(np.isfinite(measured_offsets))):
        raise LoopError("a response holds a value that is not finite")
    if not np.isfinite(step) or step == 0:
        raise LoopError(f"step {step} is not a finite, non-zero offset")
    return float(100 * np.max(np.abs(model_offsets - measured_offsets)) / abs(step))
