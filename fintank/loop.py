"""Closed-loop helpers"""

import re

import numpy as np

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


def swap_blocks(netlist, swapped, suffix="_behavioural"):
    """The top netlist with the instances of the swapped blocks pointed at their stand-ins."""
    found = set()
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in swapped:
            found.add(words[-1].lower())
            line = re.sub(rf"\b{re.escape(words[-1])}\s*$", words[-1] + suffix, line)
        lines.append(line)
    missing = set(swapped) - found
    if missing:
        raise LoopError(f"no instance of {', '.join(sorted(missing))} in the top netlist")
    return "\n".join(lines) + "\n"


def nearest_band(frequencies, target):
    """Index of the band whose frequency lies nearest the target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not len(frequencies) or not np.all(np.isfinite(frequencies)):
        raise LoopError("band frequencies must be a non-empty list of finite values")
    return int(np.argmin(np.abs(frequencies - target)))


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
