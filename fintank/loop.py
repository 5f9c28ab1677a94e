"""Closed-loop helpers"""

import re

import numpy as np

from fintank import measure

BLOCKS = ("coil", "vco_core", "div2_cml", "cml2cmos", "div16_tspc", "pfd", "cp", "loop_filter", "bias", "out_driver")

# Pump trim: I_cp = base + step x code, set so that I_cp x Kvco lies nearest the product
PUMP_BASE = 160e-6
PUMP_STEP = 20e-6
PUMP_CODES = 16
PUMP_PRODUCT = 300e-6 * 470e6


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


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def grounded_capacitance(netlist, node):
    """Sum of the capacitors written from node to ground at the top level of a netlist."""
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c") or sorted(fields[1:3]) != sorted([node, "0"]):
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", fields[3].lower())
        if not match:
            raise LoopError(f"capacitor value {fields[3]!r} is not read: {line.strip()}")
        total += float(match[1]) * SCALE[match[2]]
    return total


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


def paired_band_search(frequencies_of, target, bands=8):
    """The band that band_search finds, measuring up to two bands at a time, so that eight bands take
    two rounds instead of three. frequencies_of(list of bands) measures them side by side."""
    if bands < 2 or bands & (bands - 1):
        raise LoopError(f"{bands} bands is not a power of two")
    measured = {}

    def measure(wanted):
        wanted = [band for band in wanted if band not in measured]
        if not wanted:
            return
        found = list(frequencies_of(wanted))
        if len(found) != len(wanted):
            raise LoopError(f"{len(found)} frequencies for bands {wanted}")
        for band, frequency in zip(wanted, found):
            measured[band] = float(frequency)
            if not np.isfinite(measured[band]):
                raise LoopError(f"band {band} gave no finite frequency")

    # Narrow the highest band at or below the target by thirds
    low, high = 0, bands - 1
    while low < high:
        span = high - low
        if span <= 2:
            probes = list(range(low + 1, high + 1))
            if span == 1 and low not in measured:
                probes.insert(0, low)
        else:
            probes = [low + (span + 1) // 3, low + 2 * (span + 1) // 3]
        measure(probes)
        for probe in probes:
            if probe <= low:
                continue
            if measured[probe] <= target:
                low = probe
            else:
                high = probe - 1
                break

    # Pick the nearer of it and the band above
    candidates = [low] + ([low + 1] if low + 1 < bands else [])
    measure(candidates)
    band = min(candidates, key=lambda code: abs(measured[code] - target))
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


def pump_code(kvco, product=PUMP_PRODUCT, base=PUMP_BASE, step=PUMP_STEP, codes=PUMP_CODES):
    """Pump code whose current times kvco lies nearest the product."""
    if not np.isfinite(kvco) or kvco <= 0:
        raise LoopError(f"oscillator gain {kvco} Hz/V is not positive")
    code = round((product / kvco - base) / step)
    return int(np.clip(code, 0, codes - 1))


def pump_current(code, base=PUMP_BASE, step=PUMP_STEP, codes=PUMP_CODES):
    """Nominal pump current at a code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < codes:
        raise LoopError(f"pump code {code!r} is not an integer from 0 to {codes - 1}")
    return base + step * int(code)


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
    """Number of fast edges in each interval between slow edges, with every slow edge moved by one
    common shift to the middle between fast edges.

    A slow edge that lands within a fraction of a picosecond of a fast edge would otherwise count
    33 and then 31 as it wanders across it, though no cycle was lost. One shift for all edges keeps
    the total, so a real slip still shows as a count off by one."""
    fast_edges, slow_edges = np.asarray(fast_edges, dtype=float), np.asarray(slow_edges, dtype=float)
    if fast_edges.ndim != 1 or slow_edges.ndim != 1 or len(slow_edges) < 2:
        raise LoopError("need two or more slow edges and a list of fast edges")
    if np.any(np.diff(slow_edges) <= 0) or np.any(np.diff(fast_edges) <= 0):
        raise LoopError("edge times do not increase")
    inside = (slow_edges > fast_edges[0]) & (slow_edges < fast_edges[-1]) if len(fast_edges) >= 2 else []
    if np.any(inside):
        # Take the slow edges' mean phase within a fast cycle, on the circle
        period = float(np.median(np.diff(fast_edges)))
        earlier = fast_edges[np.searchsorted(fast_edges, slow_edges[inside], side="right") - 1]
        angle = np.angle(np.mean(np.exp(2j * np.pi * (slow_edges[inside] - earlier) / period)))
        slow_edges = slow_edges + (0.5 - (angle / (2 * np.pi)) % 1.0) * period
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


def traced_edges(time, signal, sliced_edges, delay):
    """fb edges from the rising crossings of a fast smooth signal that clocks the divider.

    Each sliced edge is matched to the crossing about delay before it, the one that made it, so a
    change in the signal's period does not move the result. Returns the matched crossings moved by
    their mean delay to the sliced edges, and that delay.
    """
    sliced_edges = np.asarray(sliced_edges, dtype=float)
    if not np.isfinite(delay) or delay < 0:
        raise LoopError(f"delay {delay} is not a finite, non-negative time")
    edges, found = smooth_edges(time, signal, sliced_edges - delay)
    matched = edges[np.abs(edges[None, :] - (sliced_edges - delay)[:, None]).argmin(axis=1)]
    if np.any(np.diff(matched) <= 0):
        raise LoopError("two sliced edges were matched to the same crossing")
    return matched + delay, found + delay


def grid_deviation(edges, period):
    """Largest distance of edges, one a period, from the evenly spaced grid that fits them best."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise LoopError("need two or more finite edges")
    if not np.isfinite(period) or period <= 0:
        raise LoopError(f"period {period} is not positive")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise LoopError("the edges are not one a period")
    residual = edges - count * period
    return float(np.max(np.abs(residual - np.mean(residual))))


def step_halves(lag_offsets, lead_offsets):
    """Odd and even halves of two responses started on either side of lock.

    The odd half (lag - lead) / 2 is the response to the step. A drift common to both runs, such as
    one from an imperfect start, goes into the even half instead.
    """
    lag_offsets = np.asarray(lag_offsets, dtype=float)
    lead_offsets = np.asarray(lead_offsets, dtype=float)
    if lag_offsets.ndim != 1 or lag_offsets.shape != lead_offsets.shape or not len(lag_offsets):
        raise LoopError(f"responses of {lag_offsets.shape} and {lead_offsets.shape} cycles do not pair up")
    if not (np.all(np.isfinite(lag_offsets)) and np.all(np.isfinite(lead_offsets))):
        raise LoopError("a response holds a value that is not finite")
    return (lag_offsets - lead_offsets) / 2, (lag_offsets + lead_offsets) / 2


def check_verdict(settled_offset, lag_offsets, lead_offsets, window):
    """Whether two check runs started either side of the settled offset stay in lock with it.

    Each run's last offset must lie within window of the settled offset, and so must the drift that
    the two runs share, since a common drift drops out of their difference. Returns the verdict, the
    common drift and each run's last offset less the settled offset.
    """
    runs = [np.asarray(offsets, dtype=float) for offsets in (lag_offsets, lead_offsets)]
    if any(run.ndim != 1 or len(run) < 2 or not np.all(np.isfinite(run)) for run in runs):
        raise LoopError("a check run needs two or more finite offsets")
    if not (np.isfinite(settled_offset) and window > 0):
        raise LoopError(f"settled offset {settled_offset!r} or window {window!r} is not usable")
    common = float(np.mean([run[-1] - run[0] for run in runs]))
    ends = [float(run[-1] - settled_offset) for run in runs]
    held = abs(common) <= window and all(abs(end) <= window for end in ends)
    return held, common, ends


def model_offsets(parameters, controls, vctrl_v, zero_v, offset_s, cycles):
    """Offsets at cycles + 1 reference edges of the edge model, started half a period before the
    first edge with vctrl, the R-C1 node and fb offset_s from that edge."""
    from fintank.model.edge import EdgeLoop

    period = 1 / parameters.ref_hz
    model = EdgeLoop(parameters, ref_delay_s=period / 2, running=True)
    model.set_state(vctrl_v, zero_v, offset_s)
    records = []
    for cycle in range(cycles + 1):
        records += model.advance(period / 2 + (cycle + 1) * period, controls).cycles
    offsets = [record.offset_s for record in records]
    if len(offsets) != cycles + 1 or any(offset is None for offset in offsets):
        raise LoopError(f"the model gave {len(offsets)} cycles for {cycles + 1}, or fb slipped in it")
    return np.array(offsets, dtype=float)
