"""Oscillator tuning measurement tests"""

import numpy as np
import pytest

from fintank import tank
from fintank.measure import MeasurementError

VCTRL = np.linspace(0.3, 0.9, 7)


def curve(slopes_mhz_per_v, start=6.2e9):
    steps = np.asarray(slopes_mhz_per_v) * 1e6 * 0.1
    return start + np.concatenate([[0], np.cumsum(steps)])


def test_straight_curve():
    found = tank.tuning(VCTRL, 6.4e9 + 500e6 * (VCTRL - 0.6))
    assert found["middle"] == pytest.approx(6.4e9)
    assert found["below"] == pytest.approx(150e6)
    assert found["above"] == pytest.approx(150e6)
    assert found["kvco_max"] == pytest.approx(500e6)
    assert found["slope_error_pct"] == pytest.approx(0, abs=1e-9)


def test_uneven_reach_is_not_swapped():
    found = tank.tuning(VCTRL, curve([200, 200, 200, 600, 600, 600]))
    assert found["below"] == pytest.approx(60e6)
    assert found["above"] == pytest.approx(180e6)
    assert found["kvco_max"] == pytest.approx(600e6)
    assert found["slope_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("slopes", [[400, 500, 600, 500, 500, 500], [500, 500, 500, 400, 500, 600]])
def test_slope_error_takes_the_worse_half(slopes):
    found = tank.tuning(VCTRL, curve(slopes))
    assert found["slope_error_pct"] == pytest.approx(20)
    assert found["kvco_max"] == pytest.approx(600e6)


def test_slope_error_uses_each_half_chord():
    # A knee at the middle tap is no error: each half is straight against its own chord.
    assert tank.tuning(VCTRL, curve([300, 300, 300, 900, 900, 900]))["slope_error_pct"] == pytest.approx(0, abs=1e-9)


def test_tuning_rejects_bad_curves():
    with pytest.raises(MeasurementError):
        tank.tuning(VCTRL[:-1], curve([500] * 6)[:-1])
    with pytest.raises(MeasurementError):
        tank.tuning(VCTRL, curve([500] * 6)[:-1])
    with pytest.raises(MeasurementError):
        tank.tuning(VCTRL[::-1], curve([500] * 6))
    with pytest.raises(MeasurementError):
        tank.tuning(VCTRL, np.where(VCTRL > 0.5, np.nan, 6.4e9))
    with pytest.raises(MeasurementError):
        tank.tuning(VCTRL, curve([-500] * 6))


def test_crossing_and_slope_at():
    frequency = curve([400, 400, 400, 600, 600, 600], start=6.25e9)
    assert tank.crossing(VCTRL, frequency, 6.37e9) == pytest.approx(0.6)
    assert tank.crossing(VCTRL, frequency, 6.43e9) == pytest.approx(0.7)
    assert tank.slope_at(VCTRL, frequency, 6.33e9) == pytest.approx(400e6)
    assert tank.slope_at(VCTRL, frequency, 6.40e9) == pytest.approx(600e6)
    with pytest.raises(MeasurementError):
        tank.crossing(VCTRL, frequency, 6.6e9)
    # Two bracketing points are enough
    assert tank.crossing([0.5, 0.6], [6.35e9, 6.45e9], 6.42e9) == pytest.approx(0.57)


def test_reach_margin_looks_toward_the_correction():
    # Fell 40 MHz in a band now 6.21 to 6.51 GHz: the loop must go up, and 110 MHz is left above 6.4 GHz.
    assert tank.correction_end(6.4e9, 6.36e9) == "high"
    assert tank.reach_margin(6.51e9, 6.4e9, 6.36e9) == pytest.approx(110e6)
    # Rose 40 MHz in a band now 6.29 to 6.59 GHz: the loop must go down.
    assert tank.correction_end(6.4e9, 6.44e9) == "low"
    assert tank.reach_margin(6.29e9, 6.4e9, 6.44e9) == pytest.approx(110e6)
    # Fell past the whole upper reach: lock is lost.
    assert tank.reach_margin(6.35e9, 6.4e9, 6.2e9) == pytest.approx(-50e6)
    # The wrong end reads negative
    assert tank.reach_margin(6.21e9, 6.4e9, 6.36e9) == pytest.approx(-190e6)
    assert tank.reach_margin(6.59e9, 6.4e9, 6.44e9) == pytest.approx(-190e6)
    with pytest.raises(MeasurementError):
        tank.reach_margin(6.51e9, 6.4e9, np.nan)
    with pytest.raises(MeasurementError):
        tank.reach_margin(np.nan, 6.4e9, 6.36e9)
    with pytest.raises(MeasurementError):
        tank.correction_end(6.4e9, np.inf)


def tank_admittance(frequency, conductance, inductance=1.2e-9, capacitance=515e-15):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_loop_gain_of_a_known_tank():
    frequency = np.linspace(5e9, 8e9, 301)
    loss = 2e-3
    y_off = tank_admittance(frequency, loss)
    y_on = tank_admittance(frequency, loss - 4e-3)
    resonance, gain = tank.loop_gain(frequency, y_on, y_off)
    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(1.2e-9 * 515e-15)), rel=1e-3)
    assert gain == pytest.approx(2.0)
    # Swapped admittances leave a tank with negative loss, which is refused.
    with pytest.raises(MeasurementError):
        tank.loop_gain(frequency, y_off, y_on)


def test_loop_gain_rejects_bad_input():
    frequency = np.linspace(5e9, 8e9, 301)
    y = tank_admittance(frequency, 2e-3)
    with pytest.raises(MeasurementError):
        tank.loop_gain(frequency[:100], y[:100], y[:100])
    with pytest.raises(MeasurementError):
        tank.loop_gain(frequency, y, y[:-1])
    with pytest.raises(MeasurementError):
        tank.loop_gain(frequency, y, np.where(frequency > 6e9, np.nan, y))
    with pytest.raises(MeasurementError):
        tank.loop_gain(frequency, y, tank_admittance(frequency, -1e-3))
