"""Loop parameter fit tests"""

import numpy as np
import pytest

from fintank import fit
from fintank.model.parameters import Tuning

PERIOD = 5e-9


# Filter

def filter_impedance(frequency, r_ohm, c1_f, c2_f):
    return 1 / fit.filter_admittance(frequency, r_ohm, c1_f, c2_f)


@pytest.mark.parametrize("values", [(6e3, 28e-12, 0.2e-12), (12e3, 14e-12, 1.1e-12), (600.0, 28e-12, 0.2e-12)])
def test_filter_rc_recovers_known_values(values):
    frequency = np.logspace(4, 9, 51)
    found = fit.filter_rc(frequency, filter_impedance(frequency, *values))
    print(f"filter fit {values} -> {found}")
    assert found == pytest.approx(values, rel=1e-3)


def test_filter_rc_on_a_resistor_ten_times_too_small():
    frequency = np.logspace(4, 9, 51)
    r_ohm, _, _ = fit.filter_rc(frequency, filter_impedance(frequency, 600.0, 28e-12, 0.2e-12))
    assert r_ohm == pytest.approx(600.0, rel=1e-3)
    assert r_ohm < 6e3 / 5


def test_filter_rc_rejects_a_bare_capacitor_or_resistor():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(fit.FitError):
        fit.filter_rc(frequency, 1 / (2j * np.pi * frequency * 28e-12))
    with pytest.raises(fit.FitError):
        fit.filter_rc(frequency, np.full(len(frequency), 6e3 + 0j))


def test_filter_rc_rejects_garbled_input():
    frequency = np.logspace(4, 9, 51)
    impedance = filter_impedance(frequency, 6e3, 28e-12, 0.2e-12)
    impedance[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.filter_rc(frequency, impedance)
    with pytest.raises(fit.FitError):
        fit.filter_rc(frequency[:3], impedance[:3])
    with pytest.raises(fit.FitError):
        fit.filter_rc(frequency[::-1], filter_impedance(frequency, 6e3, 28e-12, 0.2e-12))


def test_filter_rc_rejects_an_impedance_that_is_no_series_rc():
    # A resistor across a capacitor fits only with a C1 so large that its zero leaves the sweep
    frequency = np.logspace(4, 9, 51)
    s = 2j * np.pi * frequency
    with pytest.raises(fit.FitError):
        fit.filter_rc(frequency, 1 / (1 / 6e3 + s * 28e-12 + 1 / (1e3 + 1 / (s * 1e-12))))


# Pump

def test_current_table_orders_codes():
    measured = {code: 160e-6 + 20e-6 * code for code in reversed(range(16))}
    table = fit.current_table(measured)
    assert table[0] == pytest.approx(160e-6)
    assert table[15] == pytest.approx(460e-6)


def test_current_table_with_a_missing_code_raises():
    measured = {code: 160e-6 + 20e-6 * code for code in range(16) if code != 9}
    with pytest.raises(fit.FitError, match=r"\[9\] missing"):
        fit.current_table(measured)


def test_current_table_with_a_bad_current_raises():
    measured = {code: 160e-6 for code in range(16)}
    measured[3] = -160e-6
    with pytest.raises(fit.FitError):
        fit.current_table(measured)
    measured[3] = float("nan")
    with pytest.raises(fit.FitError):
        fit.current_table(measured)
    with pytest.raises(fit.FitError):
        fit.current_table({**{code: 1e-4 for code in range(16)}, 16: 1e-4})


@pytest.mark.parametrize("worst", [0, 15])
def test_mismatch_picks_the_worst_code_in_either_order(worst):
    up = np.full(16, 100e-6)
    down = np.full(16, 99.5e-6)
    down[worst] = 103e-6
    share, code = fit.mismatch_pct(up, down)
    assert code == worst
    assert share == pytest.approx(100 * 3 / 101.5, rel=1e-6)


# Detector

def pulses(edges, width, time):
    level = np.zeros_like(time)
    for start in edges:
        level[(time >= start) & (time < start + width)] = 1.0
    return level


def test_reset_pulse_of_synthetic_edges():
    # fb lags by 20 ps, so up lasts 20 ps longer than dn, and both end together
    time = np.arange(0, 6 * PERIOD, 1e-12)
    ref_edges = 1e-9 + PERIOD * np.arange(6)
    up = pulses(ref_edges, 320e-12, time)
    dn = pulses(ref_edges + 20e-12, 300e-12, time)
    found = fit.reset_pulse(time, up, dn, 0.5, ref_edges, 1, 4, PERIOD)
    assert found == pytest.approx(300e-12, abs=2e-12)


def test_reset_pulse_without_overlap_raises():
    time = np.arange(0, 6 * PERIOD, 1e-12)
    ref_edges = 1e-9 + PERIOD * np.arange(6)
    up = pulses(ref_edges, 100e-12, time)
    dn = pulses(ref_edges + 200e-12, 100e-12, time)
    with pytest.raises(fit.FitError):
        fit.reset_pulse(time, up, dn, 0.5, ref_edges, 1, 4, PERIOD)


def stepped(lag_window, lead_window):
    steps = np.arange(200e-12, 301e-12, 5e-12)
    offsets = np.concatenate([[2e-12] * 4, steps, [2e-12] * 2, -steps, [2e-12]])
    flags = np.where(offsets > 0, offsets > lag_window, -offsets > lead_window)
    return offsets, flags


@pytest.mark.parametrize("lag, lead", [(243e-12, 262e-12), (262e-12, 243e-12)])
def test_window_takes_the_narrower_side_in_either_order(lag, lead):
    offsets, flags = stepped(lag, lead)
    found_lag, found_lead = fit.window_edges(offsets, flags)
    assert found_lag == pytest.approx(lag, abs=2.5e-12)
    assert found_lead == pytest.approx(lead, abs=2.5e-12)
    assert fit.window(offsets, flags) == pytest.approx(243e-12, abs=2.5e-12)


def test_window_that_never_rises_raises():
    offsets, flags = stepped(400e-12, 250e-12)
    with pytest.raises(fit.FitError, match="lag side"):
        fit.window(offsets, flags)


def test_window_raised_inside_a_clear_offset_raises():
    offsets, flags = stepped(250e-12, 250e-12)
    flags[5] = True
    with pytest.raises(fit.FitError):
        fit.window(offsets, flags)


def test_window_with_garbled_input_raises():
    offsets, flags = stepped(250e-12, 250e-12)
    with pytest.raises(fit.FitError):
        fit.window(offsets[:-1], flags)
    offsets[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.window(offsets, flags)


@pytest.mark.parametrize("delays", [(700e-12, 1050e-12), (1050e-12, 700e-12)])
def test_window_delay_takes_the_latest_in_either_order(delays):
    ref_edges = 1e-9 + PERIOD * np.arange(40)
    rises = np.array([ref_edges[12] + delays[0], ref_edges[30] + delays[1]])
    assert fit.window_delay(ref_edges, rises) == pytest.approx(1050e-12)


def test_window_delay_before_the_reference_edge_raises():
    ref_edges = 1e-9 + PERIOD * np.arange(40)
    with pytest.raises(fit.FitError):
        fit.window_delay(ref_edges, [ref_edges[12] - 50e-12])
    with pytest.raises(fit.FitError):
        fit.window_delay(ref_edges, [])


# Divider chain

def chain(delays, tank_period=156.25e-12, cycles=200):
    """Edges of a tank, the rising edges of a stage that toggles on every tank edge, and the edges
    of one that toggles on those, each with its delay."""
    tank = np.arange(cycles) * tank_period
    rising = tank[::2] + delays[0]
    second = rising + delays[1]
    return [tank, rising, second]


def test_path_delay_of_a_known_chain():
    assert fit.path_delay(chain([60e-12, 90e-12])) == pytest.approx(150e-12, abs=1e-15)


def test_path_delay_longer_than_a_tank_period():
    # 150 ps in the first stage and 300 ps in the second pass a whole tank period in all
    assert fit.path_delay(chain([150e-12, 300e-12])) == pytest.approx(450e-12, abs=1e-15)


def test_path_delay_that_spreads_raises():
    stages = chain([60e-12, 90e-12])
    stages[2][3] += 40e-12
    with pytest.raises(fit.FitError):
        fit.path_delay(stages)


def test_path_delay_with_missing_edges_raises():
    stages = chain([60e-12, 90e-12])
    with pytest.raises(fit.FitError):
        fit.path_delay([stages[0], []])
    with pytest.raises(fit.FitError):
        fit.path_delay([stages[0]])
    with pytest.raises(fit.FitError):
        fit.path_delay([stages[2] + 1e-6, stages[2]])


# Bands

MIDDLE = [6.08e9, 6.17e9, 6.28e9, 6.39e9, 6.51e9, 6.63e9, 6.76e9, 6.90e9]


def test_curve_bands_take_the_neighbour_on_the_target_side():
    assert fit.curve_bands(MIDDLE, 6.4e9) == [3, 4]
    assert fit.curve_bands(MIDDLE, 6.3e9) == [2, 3]
    assert fit.curve_bands(MIDDLE, 7.0e9) == [7]


def test_curve_bands_with_garbled_input_raise():
    with pytest.raises(fit.FitError):
        fit.curve_bands(MIDDLE[::-1], 6.4e9)
    with pytest.raises(fit.FitError):
        fit.curve_bands([], 6.4e9)


@pytest.mark.parametrize("band, shift", [(3, 6.488e9 - 6.39e9), (3, 6.312e9 - 6.39e9), (2, 0.0), (4, 0.0)])
def test_forced_band_is_nearest_and_the_bands_keep_their_order(band, shift):
    middle = fit.forced_middles(MIDDLE, band, shift, 6.4e9, 60e6)
    distance = np.abs(middle - 6.4e9)
    assert middle[band] == pytest.approx(MIDDLE[band] + shift)
    assert int(np.argmin(distance)) == band
    assert np.all(np.delete(distance, band) >= distance[band] + 60e6 - 1)
    assert np.all(np.diff(middle) > 0)


def test_force_band_moves_measured_curves_with_their_band():
    vctrl = [0.3, 0.45, 0.6, 0.75, 0.9]
    curves = {3: (vctrl, [6.24e9, 6.32e9, 6.39e9, 6.48e9, 6.56e9]), 4: (vctrl, [6.35e9, 6.43e9, 6.51e9, 6.60e9, 6.69e9])}
    tuning = Tuning(0.6, MIDDLE, curves)
    forced = fit.force_band(tuning, 3, 88e6, 6.4e9, 60e6)
    assert float(forced.frequency(3, 0.6)) == pytest.approx(6.39e9 + 88e6)
    moved = forced.middle_hz[4] - MIDDLE[4]
    assert moved > 0
    assert float(forced.frequency(4, 0.6)) == pytest.approx(6.51e9 + moved)
