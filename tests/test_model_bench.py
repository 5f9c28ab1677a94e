"""Model bench helper tests"""

import numpy as np
import pytest

from benches import model
from fintank.fit import FitError

PS = 1e-12
SKEW = 11.75 * PS


# Detector program

def test_lock_cycles_alone():
    program, tested = model.detector_program()
    assert list(program) == [0.0] * model.LOCK_CYCLES and not tested.any()


def test_every_tested_offset_follows_its_grid_neighbour():
    program, tested = model.detector_program(model.COARSE_OFFSETS, model.COARSE_OFFSETS)
    for cycle in np.flatnonzero(tested):
        offset, before = program[cycle], program[cycle - 1]
        assert abs(offset) > 0 and before == pytest.approx(np.sign(offset) * (abs(offset) - 5 * PS), abs=1e-15)
    assert sorted(program[tested][program[tested] > 0]) == pytest.approx(list(model.COARSE_OFFSETS))
    assert sorted(-program[tested][program[tested] < 0]) == pytest.approx(list(model.COARSE_OFFSETS))
    assert program[-1] == 0 and not tested[-1]


def test_neighbouring_tests_share_no_lead_in():
    program, tested = model.detector_program([230 * PS, 235 * PS, 240 * PS], [200 * PS, 205 * PS], lock=1)
    assert list(np.round(program / PS)) == [0, 225, 230, 235, 240, 0, -200, -205, 0]
    assert list(tested) == [False, False, True, True, True, False, True, True, False]


# Fine offsets

def test_fine_offsets_lie_between_the_bracketing_coarse_offsets():
    fine = model.fine_offsets(model.COARSE_OFFSETS, [False, True, True, True, True])
    assert list(np.round(fine / PS)) == [230, 235, 240, 245]
    fine = model.fine_offsets(model.COARSE_OFFSETS, [False, False, True, True, True])
    assert list(np.round(fine / PS)) == [255, 260, 265, 270]


def test_fine_offsets_reach_the_grid_ends():
    assert list(np.round(model.fine_offsets(model.COARSE_OFFSETS, [True] * 5) / PS)) == [200, 205, 210, 215, 220]
    assert list(np.round(model.fine_offsets(model.COARSE_OFFSETS, [False] * 5) / PS)) == [330, 335, 340, 345, 350]


def test_fine_offsets_of_a_flag_raised_inside_a_clear_offset_raise():
    with pytest.raises(model.BenchError):
        model.fine_offsets(model.COARSE_OFFSETS, [True, False, True, True, True])


def test_fine_offsets_of_garbled_input_raise():
    with pytest.raises(model.BenchError):
        model.fine_offsets(model.COARSE_OFFSETS, [False, True])
    with pytest.raises(model.BenchError):
        model.fine_offsets([], [])


# Window figures

def synthetic_run(lag, lead, lock, lag_edge, lead_edge, delays):
    """A detector run whose flag is raised on each side beyond its edge, and whose flag rises
    delays[cycle] after the reference edge of each cycle listed."""
    program, tested = model.detector_program(lag, lead, lock)
    ref_edges = 1e-9 + np.arange(len(program)) * model.PERIOD
    offsets = program + SKEW
    flags = np.where(offsets > 0, offsets > lag_edge, -offsets > lead_edge)[:-1]
    rises = np.array([ref_edges[cycle] + delay for cycle, delay in sorted(delays.items())])
    return program, tested, None, ref_edges, offsets[:-1], flags, rises


def test_window_figures_of_two_runs():
    # Edges at 239 ps lagging and 251 ps leading, measured offsets 11.75 ps past the programmed ones
    coarse = synthetic_run(model.COARSE_OFFSETS, model.COARSE_OFFSETS, 4, 239 * PS, 251 * PS, {})
    fine_lag = model.fine_offsets(model.COARSE_OFFSETS, [False, True, True, True, True])
    fine_lead = model.fine_offsets(model.COARSE_OFFSETS, [False, False, True, True, True])
    program, _ = model.detector_program(fine_lag, fine_lead, 1)
    lag_cycle = list(np.round(program / PS)).index(230)
    lead_cycle = list(np.round(program / PS)).index(-265)
    fine = synthetic_run(fine_lag, fine_lead, 1, 239 * PS, 251 * PS, {lag_cycle: 1290 * PS, lead_cycle: 1040 * PS})
    lag, lead, delay = model.window_figures([coarse, fine])
    assert lag == pytest.approx(239.25 * PS, abs=1e-15)
    assert lead == pytest.approx(250.75 * PS, abs=1e-15)
    assert delay == pytest.approx(1290 * PS, abs=1e-15)

    # The latest delay wins in either order, and a rise in a lead-in cycle does not count
    fine = synthetic_run(fine_lag, fine_lead, 1, 239 * PS, 251 * PS,
                         {lag_cycle: 1100 * PS, lead_cycle: 1200 * PS, lag_cycle - 1: 1500 * PS})
    assert model.window_figures([coarse, fine])[2] == pytest.approx(1200 * PS, abs=1e-15)


def test_window_figures_without_the_lag_boundary_rise_raise():
    coarse = synthetic_run(model.COARSE_OFFSETS, model.COARSE_OFFSETS, 4, 239 * PS, 251 * PS, {})
    fine_lag = model.fine_offsets(model.COARSE_OFFSETS, [False, True, True, True, True])
    fine = synthetic_run(fine_lag, [], 1, 239 * PS, 251 * PS, {})
    with pytest.raises(model.BenchError):
        model.window_figures([coarse, fine])


def test_window_figures_of_a_side_that_never_rises_raise():
    coarse = synthetic_run(model.COARSE_OFFSETS, model.COARSE_OFFSETS, 4, 400 * PS, 251 * PS, {})
    with pytest.raises(FitError):
        model.window_figures([coarse])


# Tuning curves

def test_curve_points_put_the_middle_one_on_the_tap():
    points = model.curve_points(1.14, 0.5672)
    assert points == pytest.approx([0.3, 0.435, 0.5672, 0.705, 0.84])


def test_curve_points_with_the_tap_past_a_neighbour_raise():
    with pytest.raises(model.BenchError):
        model.curve_points(1.14, 0.8)


def fake_curves(measured):
    """curves() on a synthetic oscillator whose bands lie 120 MHz apart and tune 300 MHz/V."""
    def curves(corner, bands, slots, taps, middle=()):
        measured.extend(bands)
        vctrl = model.curve_points(1.14, taps[1])
        return {band: (list(vctrl), list(6.05e9 + 120e6 * band + 300e6 * (vctrl - taps[1]))) for band in bands}
    return curves


class Corner:
    vdd = 1.14


@pytest.mark.parametrize("nearest, expected", [(True, [3]), (False, [3, 2])])
def test_linear_view_measures_the_nearest_band_alone(monkeypatch, nearest, expected):
    measured = []
    monkeypatch.setattr(model, "curves", fake_curves(measured))
    middle = [6.05e9 + 120e6 * band for band in range(8)]
    tuning, bands = model.tuning_of(Corner(), middle, [0.28, 0.57, 0.85], 1, nearest=nearest)
    assert measured == expected
    assert min(bands, key=lambda band: abs(middle[band] - model.TARGET)) == 3
    assert model.lock_voltage(tuning, 3, 0.3, 0.84) == pytest.approx(0.57 - 10e6 / 300e6, abs=1e-5)


def test_linear_view_falls_back_when_the_nearest_band_does_not_reach(monkeypatch):
    measured = []
    # Band 3 sits 40 MHz below the target but its curve stops 10 MHz short
    middle = [6.36e9 + 360e6 * (band - 3) for band in range(8)]

    def curves(corner, bands, slots, taps, middle=()):
        measured.extend(bands)
        vctrl = model.curve_points(1.14, taps[1])
        return {band: (list(vctrl), list(middle[band] + 111e6 * (vctrl - taps[1]))) for band in bands}
    monkeypatch.setattr(model, "curves", curves)
    with pytest.raises(model.BenchError):
        model.tuning_of(Corner(), middle, [0.28, 0.57, 0.85], 1, nearest=True)
    assert measured == [3, 4]


# Drift runs

@pytest.mark.parametrize("temp, run", [(125.0, "drift_cold"), (-40.0, "drift_hot")])
def test_drift_ends_move_the_middle_tap_by_the_change_from_the_corner_temperature(monkeypatch, temp, run):
    ran = []
    frequencies = {"drift_cold": 6.35e9, "drift_hot": 6.25e9, "drift_here": 6.30e9}
    monkeypatch.setattr(model.spice, "deck", lambda corner, title, body: body)
    monkeypatch.setattr(model, "run_jobs", lambda corner, jobs, slots: ran.extend(name for name, _ in jobs))
    monkeypatch.setattr(model, "tank_frequency", lambda data: frequencies[data])
    monkeypatch.setattr(model, "table", lambda corner, name: name)

    class Here:
        vdd, name = 1.14, "here"
    Here.temp = temp
    cold, hot = model.temperature_shift(Here(), 3, 0.5672, 6.4e9, 1)
    assert ran == [run, "drift_here"]
    if temp == model.HOT:
        assert (cold, hot) == (pytest.approx(6.45e9), 6.4e9)
    else:
        assert (cold, hot) == (6.4e9, pytest.approx(6.35e9))


def test_search_error_from_half_step_and_the_widest_step():
    middles = [6.00e9, 6.10e9, 6.22e9, 6.31e9, 6.40e9]
    below, above = model.search_error(middles)
    # widest step 120 MHz less two 25 MHz counts, and three counts above
    assert below == pytest.approx(70e6)
    assert above == pytest.approx(75e6)
    assert model.search_error([6.00e9, 6.13e9, 6.22e9])[0] == pytest.approx(80e6)
