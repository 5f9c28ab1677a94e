"""Divider measurement tests"""

import numpy as np
import pytest

from fintank import divider
from fintank.measure import MeasurementError


def clock(period, count, offset=0.0):
    return offset + period * np.arange(count)


def square(period, duty, cycles, points=400, delay=0.0):
    t = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((t - delay) / period) % 1
    return t, np.where(phase < duty, 1.0, 0.0)


# Division counts

def test_exact_division_by_32():
    inputs = clock(1 / 6.4e9, 32 * 6 + 5)
    outputs = clock(32 / 6.4e9, 6, offset=0.4 / 6.4e9)
    assert divider.divides(inputs, outputs, 32)
    assert list(divider.interval_counts(inputs, outputs)) == [32] * 5


def test_division_by_16_or_64_is_not_32():
    inputs = clock(1.0, 32 * 8 + 1)
    assert not divider.divides(inputs, clock(16.0, 16, 0.5), 32)
    assert not divider.divides(inputs, clock(64.0, 4, 0.5), 32)


def test_one_slipped_period_fails():
    inputs = clock(1.0, 32 * 6 + 1)
    outputs = clock(32.0, 6, 0.5)
    outputs[3:] += 1.0
    assert not divider.divides(inputs, outputs, 32)


def test_stopped_output_fails_when_input_is_long_enough():
    inputs = clock(1.0, 32 * 6 + 1)
    assert not divider.divides(inputs, np.array([10.5]), 32)
    assert not divider.divides(inputs, np.array([]), 32)


def test_too_few_input_edges_raise():
    inputs = clock(1.0, 32 * 3)
    with pytest.raises(MeasurementError):
        divider.divides(inputs, clock(32.0, 3, 0.5), 32)


def test_garbled_edges_raise():
    inputs = clock(1.0, 200)
    with pytest.raises(MeasurementError):
        divider.divides(inputs[::-1], clock(32.0, 6), 32)
    bad = inputs.copy()
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        divider.divides(bad, clock(32.0, 6), 32)


# Phases and duty cycle

def test_phases_of_known_square():
    t, v = square(1e-9, 0.3, 10)
    highs, lows = divider.phases(t, v, 0.5)
    assert highs == pytest.approx(0.3e-9, abs=5e-12)
    assert lows == pytest.approx(0.7e-9, abs=5e-12)


def test_duty_of_known_square_and_its_inverse():
    t, v = square(1e-9, 0.3, 10, delay=0.1e-9)
    assert divider.duty_cycles(t, v, 0.5) == pytest.approx(30, abs=0.5)
    assert divider.duty_cycles(t, 1 - v, 0.5) == pytest.approx(70, abs=0.5)


def test_duty_after_start_ignores_early_cycles():
    t, early = square(1e-9, 0.2, 10)
    _, late = square(1e-9, 0.5, 10)
    v = np.where(t < 5e-9, early, late)
    assert divider.duty_cycles(t, v, 0.5, start=5.05e-9) == pytest.approx(50, abs=0.5)


def test_flat_or_short_traces_raise():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        divider.duty_cycles(t, np.zeros_like(t), 0.5)
    with pytest.raises(MeasurementError):
        divider.phases(t, np.zeros_like(t), 0.5)
    with pytest.raises(MeasurementError):
        divider.phases(t[:-1], np.zeros_like(t), 0.5)


def test_worst_distance_in_both_orders():
    assert divider.worst_distance([48.0, 53.0], 50) == pytest.approx(3.0)
    assert divider.worst_distance([53.0, 48.0], 50) == pytest.approx(3.0)
    assert divider.worst_distance([51.0, 47.5], 50) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        divider.worst_distance([], 50)


# Input capacitance

def test_capacitance_of_known_admittance():
    frequency, farads = 6.4e9, 40e-15
    voltage = 0.5
    current = 1j * 2 * np.pi * frequency * farads * voltage
    assert divider.capacitance(frequency, current, voltage) == pytest.approx(40e-15, rel=1e-9, abs=0)


def test_capacitance_of_the_inverted_side_keeps_its_sign():
    frequency, farads = 6.4e9, 40e-15
    voltage = -0.5
    current = 1j * 2 * np.pi * frequency * farads * voltage
    assert divider.capacitance(frequency, current, voltage) == pytest.approx(40e-15, rel=1e-9, abs=0)


def test_capacitance_rejects_bad_input():
    with pytest.raises(MeasurementError):
        divider.capacitance(6.4e9, 1j, 0)
    with pytest.raises(MeasurementError):
        divider.capacitance(0, 1j, 0.5)
    with pytest.raises(MeasurementError):
        divider.capacitance(6.4e9, complex(np.nan, 1), 0.5)


# Stub cells

def test_stub_cells_are_found_and_missing_ones_raise():
    from benches.divider import stubs
    from fintank.spice import SimulationError
    netlist = """* cells
.subckt full a b
xdevice a b b b sg13_lv_nmos w=1u l=0.13u
.ends full
.subckt empty a b
* nothing yet
.ends empty
"""
    assert stubs(netlist, ["full", "empty"]) == ["empty"]
    assert stubs(netlist, ["full"]) == []
    with pytest.raises(SimulationError):
        stubs(netlist, ["absent"])
