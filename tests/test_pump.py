"""Detector and pump measurement tests"""

import numpy as np
import pytest

from fintank import pump
from fintank.measure import MeasurementError

PERIOD = 5e-9


def pulses(starts, width, amplitude, period=PERIOD, cycles=6, points=5000):
    """A trace holding one rectangular pulse a cycle, starting at starts[k] after the cycle's edge."""
    t = np.linspace(0, cycles * period, cycles * points + 1)
    v = np.zeros_like(t)
    for k in range(cycles):
        start = k * period + starts[k % len(starts)]
        v[(t >= start) & (t < start + width)] = amplitude
    return t, v


# Cycle bounds and charges

def test_bounds_centre_each_cycle_on_its_edge():
    edges = 1e-9 + PERIOD * np.arange(5)
    bounds = pump.cycle_bounds(edges, 1, 3, PERIOD)
    assert bounds == pytest.approx([3.5e-9, 8.5e-9, 13.5e-9, 18.5e-9])


def test_bounds_need_the_cycles():
    edges = PERIOD * np.arange(3)
    with pytest.raises(MeasurementError):
        pump.cycle_bounds(edges, 1, 3, PERIOD)
    with pytest.raises(MeasurementError):
        pump.cycle_bounds(edges[::-1], 0, 2, PERIOD)


def test_charge_of_a_known_pulse_train():
    # 150 uA for 0.2 ns a cycle is 30 fC, positive for current into the filter
    t, i = pulses([0.1e-9], 0.2e-9, 150e-6)
    bounds = pump.cycle_bounds(PERIOD * np.arange(6), 1, 4, PERIOD)
    assert pump.cycle_charges(t, i, bounds) == pytest.approx([30e-15] * 4, rel=2e-3, abs=0)
    assert pump.cycle_charges(t, -i, bounds) == pytest.approx([-30e-15] * 4, rel=2e-3, abs=0)


def test_charge_of_a_garbled_trace_raises():
    t, i = pulses([0.1e-9], 0.2e-9, 150e-6)
    i[100] = np.nan
    with pytest.raises(MeasurementError):
        pump.cycle_charges(t, i, [1e-9, 6e-9])


# Zero crossing

def test_zero_crossing_between_two_points():
    offset, slope = pump.zero_crossing((-25e-12, -2e-15), (25e-12, 3e-15))
    assert offset == pytest.approx(-5e-12, rel=1e-6, abs=0)
    assert slope == pytest.approx(0.1e-3)


def test_zero_crossing_outside_the_points():
    offset, _ = pump.zero_crossing((-25e-12, 1e-15), (25e-12, 6e-15))
    assert offset == pytest.approx(-35e-12, rel=1e-6, abs=0)


def test_zero_crossing_rejects_a_falling_or_swapped_line():
    with pytest.raises(MeasurementError):
        pump.zero_crossing((-25e-12, 3e-15), (25e-12, -2e-15))
    with pytest.raises(MeasurementError):
        pump.zero_crossing((25e-12, 3e-15), (-25e-12, -2e-15))
    with pytest.raises(MeasurementError):
        pump.zero_crossing((-25e-12, float("nan")), (25e-12, 3e-15))


# Overlap

def test_overlap_of_shifted_pulses():
    # up from 0.10 to 0.60 ns, dn from 0.15 to 0.60 ns: 0.45 ns together
    t, up = pulses([0.10e-9], 0.50e-9, 1.2)
    _, dn = pulses([0.15e-9], 0.45e-9, 1.2)
    bounds = pump.cycle_bounds(PERIOD * np.arange(6), 1, 4, PERIOD)
    assert pump.overlap(t, up, dn, 0.6, bounds) == pytest.approx(0.45e-9, rel=1e-2)
    assert pump.overlap(t, dn, up, 0.6, bounds) == pytest.approx(0.45e-9, rel=1e-2)


def test_overlap_of_disjoint_pulses_is_zero():
    t, up = pulses([0.1e-9], 0.2e-9, 1.2)
    _, dn = pulses([0.5e-9], 0.2e-9, 1.2)
    assert pump.overlap(t, up, dn, 0.6, [2.5e-9, 7.5e-9]) == 0


def test_overlap_needs_equal_traces():
    t, up = pulses([0.1e-9], 0.2e-9, 1.2)
    with pytest.raises(MeasurementError):
        pump.overlap(t, up, up[:-1], 0.6, [2.5e-9, 7.5e-9])


# Sampling

def test_sampled_levels_at_edges():
    t, v = pulses([0.0], 2.5e-9, 1.2)
    edges = [1e-9, 3e-9, 6e-9, 8e-9]
    assert list(pump.sampled(t, v, edges, 0.6)) == [True, False, True, False]


def test_sampling_outside_the_trace_raises():
    t, v = pulses([0.0], 2.5e-9, 1.2)
    with pytest.raises(MeasurementError):
        pump.sampled(t, v, [1e-9, 40e-9], 0.6)


# Settling

def test_settling_of_an_exponential():
    # 1 % of a step settles after ln(100) time constants
    t = np.linspace(0, 200e-9, 20001)
    v = 0.9 - 0.6 * np.exp(-np.maximum(t - 10e-9, 0) / 20e-9)
    assert pump.settling_time(t, v, 0.9, 0.01, 10e-9, 200e-9) == pytest.approx(
        20e-9 * np.log(0.6 / 0.009), abs=0.1e-9)


def test_settling_toward_a_moving_target():
    t = np.linspace(0, 100e-9, 10001)
    target = 0.3 + 0.001 * (t > 50e-9)
    v = target + 0.1 * np.exp(-t / 5e-9)
    assert pump.settling_time(t, v, target, 0.01, 0, 100e-9) == pytest.approx(5e-9 * np.log(0.1 / 0.003), abs=0.1e-9)


def test_unsettled_trace_raises():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.9 - 0.6 * np.exp(-t / 50e-9)
    with pytest.raises(MeasurementError):
        pump.settling_time(t, v, 0.9, 0.01, 0, 100e-9)
    with pytest.raises(MeasurementError):
        pump.settling_time(t, v, 0.9, 0.01, 0, 200e-9)
