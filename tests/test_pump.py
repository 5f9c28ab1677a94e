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


# Two-level program

def test_two_level_program_measures_around_the_turn():
    program, first, second = pump.two_level_program(-25e-12, 25e-12, 1, 2)
    assert program == [-25e-12] * 3 + [25e-12] * 3
    assert first == (1, 2) and second == (4, 5)
    # The turning cycle is measured in neither level
    assert all(program[k] == -25e-12 for k in range(first[0], first[1] + 1))
    assert all(program[k] == 25e-12 for k in range(second[0], second[1] + 1))


def test_two_level_program_with_one_cycle_a_level():
    program, first, second = pump.two_level_program(-25e-12, 25e-12, 1, 1)
    assert program == [-25e-12, -25e-12, 25e-12, 25e-12]
    assert (first, second) == ((1, 1), (3, 3))


def test_two_level_program_needs_measured_cycles():
    with pytest.raises(MeasurementError):
        pump.two_level_program(-25e-12, 25e-12, 1, 0)
    with pytest.raises(MeasurementError):
        pump.two_level_program(-25e-12, 25e-12, -1, 1)


# Up and down currents from the DC walk

def walk(up=(258e-6, 240e-6), down=(257e-6, 241e-6), vdd=1.14):
    """The pump currents at the walk's points: both on at 0.3 and 0.84 V, then up alone at 0.84 and 0.3 V."""
    vctrl = [0.3, 0.57, 0.84, 0.84, 0.84, 0.57, 0.3]
    dn = [vdd, vdd, vdd, vdd / 2, 0, 0, 0]
    net = [up[0] - down[0], 1e-7, up[1] - down[1], 100e-6, up[1], 250e-6, up[0]]
    return vctrl, dn, net


def test_up_and_down_currents_at_each_end():
    vctrl, dn, net = walk()
    assert pump.up_down_currents(vctrl, dn, net, 0.3, 1.14) == pytest.approx((258e-6, 257e-6))
    assert pump.up_down_currents(vctrl, dn, net, 0.84, 1.14) == pytest.approx((240e-6, 241e-6))


def test_up_and_down_currents_keep_their_sides():
    # Swapping the two currents swaps the answer, so a sign slip in the net current shows
    vctrl, dn, net = walk(up=(257e-6, 241e-6), down=(258e-6, 240e-6))
    assert pump.up_down_currents(vctrl, dn, net, 0.3, 1.14) == pytest.approx((257e-6, 258e-6))
    assert pump.up_down_currents(vctrl, dn, net, 0.84, 1.14) == pytest.approx((241e-6, 240e-6))


def test_up_and_down_currents_need_each_point_once():
    vctrl, dn, net = walk()
    with pytest.raises(MeasurementError):
        pump.up_down_currents(vctrl, dn, net, 0.5, 1.14)
    with pytest.raises(MeasurementError):
        pump.up_down_currents(vctrl[:-1] + [0.84], dn, net, 0.3, 1.14)
    with pytest.raises(MeasurementError):
        pump.up_down_currents(vctrl + [0.3], dn + [0], net + [258e-6], 0.3, 1.14)
    with pytest.raises(MeasurementError):
        pump.up_down_currents(vctrl, dn, net[:-1], 0.3, 1.14)


def test_up_and_down_currents_reject_a_garbled_point():
    vctrl, dn, net = walk()
    net[0] = float("nan")
    with pytest.raises(MeasurementError):
        pump.up_down_currents(vctrl, dn, net, 0.3, 1.14)
