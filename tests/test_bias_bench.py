"""Bias bench settling time"""

import numpy as np
import pytest

from benches.bias import settling_time
from fintank import measure, spice

TAU = 10e-9


def exponential(final, start_value, stop=300e-9, points=3001):
    time = np.linspace(0, stop, points)
    return time, final + (start_value - final) * np.exp(-time / TAU)


def test_rising_exponential_settles_at_tau_times_log_twenty():
    time, value = exponential(1.0, 0.0)
    assert settling_time(time, value, 0, 300e-9, 0.05) == pytest.approx(TAU * np.log(20), rel=1e-3)


def test_falling_exponential_and_tighter_band():
    time, value = exponential(1.0, 3.0)
    assert settling_time(time, value, 0, 300e-9, 0.01) == pytest.approx(TAU * np.log(200), rel=1e-3)


def test_time_counts_from_start():
    time, value = exponential(1.0, 0.0)
    shifted = np.where(time < 50e-9, 0.0, 1.0 - np.exp(-(time - 50e-9) / TAU))
    assert settling_time(time, shifted, 50e-9, 300e-9, 0.05) == pytest.approx(TAU * np.log(20), rel=1e-2)


def test_last_excursion_counts_not_first_entry():
    time, value = exponential(1.0, 0.0)
    value = value + np.where((time > 100e-9) & (time < 120e-9), 0.2, 0.0)
    assert settling_time(time, value, 0, 300e-9, 0.05) == pytest.approx(120e-9, abs=0.2e-9)


def test_trace_still_moving_raises():
    time, value = exponential(1.0, 0.0, stop=30e-9)
    with pytest.raises(spice.SimulationError):
        settling_time(time, value, 0, 30e-9, 0.05)


def test_time_not_increasing_raises():
    time, value = exponential(1.0, 0.0)
    time[10] = time[9]
    with pytest.raises(measure.MeasurementError):
        settling_time(time, value, 0, 300e-9, 0.05)


def test_dead_output_raises():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(spice.SimulationError):
        settling_time(time, np.zeros_like(time), 0, 300e-9, 0.05)
