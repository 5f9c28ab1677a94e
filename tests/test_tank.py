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


def test_held_points_lie_the_offset_either_side_of_the_middle_tap():
    vctrl = np.linspace(0.3, 0.9, 7)
    frequency = 6.4e9 + 800e6 * (vctrl - 0.6)
    below, above = tank.held_points(vctrl, frequency, 88e6)
    assert below == pytest.approx(0.6 - 0.11)
    assert above == pytest.approx(0.6 + 0.11)


def test_held_points_follow_an_uneven_curve():
    vctrl = np.linspace(0.3, 0.9, 7)
    frequency = 6.4e9 + np.array([-300, -200, -100, 0, 50, 100, 150]) * 1e6
    below, above = tank.held_points(vctrl, frequency, 88e6)
    assert below == pytest.approx(0.512)
    assert above == pytest.approx(0.776)


def test_held_points_need_the_reach():
    vctrl = np.linspace(0.3, 0.9, 7)
    with pytest.raises(MeasurementError):
        tank.held_points(vctrl, 6.4e9 + 100e6 * (vctrl - 0.6), 88e6)
    with pytest.raises(MeasurementError):
        tank.held_points(vctrl, 6.4e9 + 800e6 * (vctrl - 0.6), 0)


def test_pair_drift_takes_the_worst_of_the_four_pairs():
    found = {(-40, 1.14): 6.40e9, (-40, 1.26): 6.43e9, (125, 1.14): 6.37e9, (125, 1.26): 6.41e9}
    # cold 1.26 V against hot 1.14 V is the widest, 60 MHz
    assert tank.pair_drift(found) == pytest.approx(60e6)
    swapped = {(temp, vdd): -value for (temp, vdd), value in found.items()}
    assert tank.pair_drift(swapped) == pytest.approx(60e6)


def test_pair_drift_does_not_compare_equal_temperatures():
    # A wide spread between the supplies at one temperature is not a temperature pair
    found = {(-40, 1.14): 6.30e9, (-40, 1.26): 6.50e9, (125, 1.14): 6.40e9, (125, 1.26): 6.40e9}
    assert tank.pair_drift(found) == pytest.approx(100e6)


def test_pair_drift_needs_all_four_ends():
    with pytest.raises(MeasurementError):
        tank.pair_drift({(-40, 1.14): 6.4e9, (125, 1.14): 6.4e9, (125, 1.26): 6.4e9})
    with pytest.raises(MeasurementError):
        tank.pair_drift({(-40, 1.14): 6.4e9, (-40, 1.26): np.nan, (125, 1.14): 6.4e9, (125, 1.26): 6.4e9})


def test_pushing_is_the_slope_magnitude_either_way():
    assert tank.pushing(6.400e9, 6.406e9, 0.06) == pytest.approx(50e6)
    assert tank.pushing(6.406e9, 6.400e9, 0.06) == pytest.approx(50e6)
    with pytest.raises(MeasurementError):
        tank.pushing(6.4e9, 6.4e9, 0)
    with pytest.raises(MeasurementError):
        tank.pushing(np.nan, 6.4e9, 0.06)


def test_cycle_frequency_between_crossings():
    middle, frequency = tank.cycle_frequency([0.0, 1e-9, 3e-9, 4e-9])
    assert list(middle) == pytest.approx([0.5e-9, 2e-9, 3.5e-9])
    assert list(frequency) == pytest.approx([1e9, 0.5e9, 1e9])
    with pytest.raises(MeasurementError):
        tank.cycle_frequency([0.0, 1e-9])
    with pytest.raises(MeasurementError):
        tank.cycle_frequency([0.0, 2e-9, 1e-9])


@pytest.mark.parametrize("share, tau", [(0.8, 3e-9), (0.95, 1e-9), (0.6, 8e-9)])
def test_step_response_finds_the_share_and_time_constant(share, tau):
    time = np.arange(0, 20e-9, 0.1e-9)
    step = 3e-9
    response = np.where(time < step, 0.0, 17e6 * (1 - (1 - share) * np.exp(-(time - step) / tau)))
    found_share, found_tau, scale = tank.step_response(time, response, step, 0.3e-9)
    assert found_share == pytest.approx(share, abs=0.005)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert scale == pytest.approx(17e6, rel=0.01)


def test_step_response_of_a_falling_step():
    time = np.arange(0, 20e-9, 0.1e-9)
    response = np.where(time < 3e-9, 0.0, -17e6 * (1 - 0.3 * np.exp(-(time - 3e-9) / 2e-9)))
    share, tau, scale = tank.step_response(time, response, 3e-9, 0.3e-9)
    assert (share, tau, scale) == pytest.approx((0.7, 2e-9, -17e6), rel=0.01)


def test_step_response_needs_points_and_a_change():
    time = np.arange(0, 20e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        tank.step_response(time, np.zeros_like(time), 3e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        tank.step_response(time, np.ones_like(time), 19.5e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        tank.step_response(time, np.full_like(time, np.nan), 3e-9, 0.3e-9)


# Slow share on the varactor bias pins

def test_slow_share_of_pins_that_take_back_part_of_the_step():
    moves = {"hi": 0.023, "lo": 0.005}
    gains = {"hi": -450e6, "lo": -90e6}
    share, parts = tank.slow_share(590e6, moves, gains)
    print(f"pins take back {parts}, slow share {share:.5f}")
    assert parts == pytest.approx({"hi": -10.35e6, "lo": -0.45e6})
    assert share == pytest.approx(10.8e6 / 600.8e6, rel=1e-12)


def test_slow_share_of_pins_that_add_to_the_step_is_negative():
    share, parts = tank.slow_share(590e6, {"hi": -0.02, "lo": 0.0}, {"hi": -500e6, "lo": -90e6})
    assert parts == pytest.approx({"hi": 10e6, "lo": 0.0})
    assert share == pytest.approx(-10e6 / 580e6, rel=1e-12)


def test_slow_share_of_a_falling_tuning_curve():
    share, _ = tank.slow_share(-590e6, {"hi": 0.02}, {"hi": 500e6})
    assert share == pytest.approx(10e6 / 600e6, rel=1e-12)


@pytest.mark.parametrize("settled, moves, gains", [
    (590e6, {"hi": 0.02}, {"lo": -500e6}),
    (590e6, {}, {}),
    (590e6, {"hi": np.nan}, {"hi": -500e6}),
    (0.0, {"hi": 0.02}, {"hi": -500e6}),
    (590e6, {"hi": -2.0}, {"hi": -500e6}),
    (590e6, {"hi": "0.02"}, {"hi": -500e6}),
])
def test_slow_share_of_garbled_input_raises(settled, moves, gains):
    with pytest.raises(MeasurementError):
        tank.slow_share(settled, moves, gains)


def test_slow_time_constant_weights_each_pin_by_its_part():
    tau = tank.slow_time_constant({"hi": -9e6, "lo": -1e6}, {"hi": 30e-6, "lo": 40e-6})
    assert tau == pytest.approx(31e-6, rel=1e-12)


@pytest.mark.parametrize("parts, constants", [
    ({"hi": -9e6, "lo": 1e6}, {"hi": 30e-6, "lo": 40e-6}),
    ({"hi": 0.0, "lo": 0.0}, {"hi": 30e-6, "lo": 40e-6}),
    ({"hi": -9e6}, {"hi": -30e-6}),
    ({"hi": -9e6}, {"lo": 30e-6}),
])
def test_slow_time_constant_of_garbled_input_raises(parts, constants):
    with pytest.raises(MeasurementError):
        tank.slow_time_constant(parts, constants)


def test_pin_time_constant_of_a_resistor_and_capacitor():
    frequency = np.logspace(2, 6, 41)
    impedance = 2.4e6 / (1 + 2j * np.pi * frequency * 2.4e6 * 12e-12)
    resistance, capacitance, tau = tank.pin_time_constant(frequency, impedance)
    assert (resistance, capacitance, tau) == pytest.approx((2.4e6, 12e-12, 28.8e-6), rel=1e-9)


def test_pin_time_constant_of_a_second_pole_raises():
    frequency = np.logspace(2, 6, 41)
    s = 2j * np.pi * frequency
    impedance = 2.4e6 / (1 + s * 2.4e6 * 12e-12) / (1 + s * 1e-6)
    with pytest.raises(MeasurementError):
        tank.pin_time_constant(frequency, impedance)


def test_pin_time_constant_of_garbled_input_raises():
    frequency = np.logspace(2, 6, 41)
    impedance = 2.4e6 / (1 + 2j * np.pi * frequency * 2.4e6 * 12e-12)
    for bad in (impedance[:-1], np.where(frequency > 1e4, np.nan, impedance), -impedance, np.zeros_like(impedance)):
        with pytest.raises(MeasurementError):
            tank.pin_time_constant(frequency, bad)
