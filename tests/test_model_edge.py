"""Edge-by-edge loop model tests"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from fintank.model import linear
from fintank.model.edge import SLOW, V1, V2, Controls, EdgeLoop, ModelError
from fintank.model.parameters import BandTuning, Detector, LoopParameters, ParameterError, Pump, Varactor

CASE = Path(__file__).parent / "cases" / "model_loop.json"
PERIOD = 5e-9
START = 1e-9
CODE = 5
LOCKED = Controls(band=3, cp_code=CODE, cp_en=True, preset=0, pd=False)


def load(**changes):
    return dataclasses.replace(LoopParameters.from_json(CASE.read_text()), **changes)


def run(loop, first, cycles, controls):
    """Advance from reference edge first on, one cycle a call as a reference-clocked caller does."""
    return [loop.advance(START + (first + n + 1) * PERIOD, controls) for n in range(cycles)]


def from_offset(parameters, offset_s, cycles):
    """Start in lock with fb offset_s from the reference and run; return the cycles and fb edges."""
    v_lock, _ = linear.lock_point(parameters, 3)
    loop = EdgeLoop(parameters, ref_delay_s=START, running=True)
    loop.set_state(v_lock, v_lock, offset_s)
    spans = run(loop, 0, cycles, LOCKED)
    records = [record for span in spans for record in span.cycles]
    return loop, records, spans


# Phase steps

def test_300_ps_step_settles_and_window_fail_follows_it():
    parameters = load()
    v_lock, _ = linear.lock_point(parameters, 3)
    _, records, spans = from_offset(parameters, 300e-12, 300)
    offsets = np.array([record.offset_s for record in records])
    print(f"offsets (ps): {np.round(offsets[:12] * 1e12, 1)} ... last {offsets[-1] * 1e12:.4f}")
    assert len(records) == 300 and offsets[0] == pytest.approx(300e-12, abs=1e-12)
    assert np.all(np.abs(offsets[-20:]) < 0.1e-12)
    assert records[-1].vctrl_v == pytest.approx(v_lock, abs=0.1e-3)

    # Raised after the first edge, dropped after the first edge inside the window
    window = [change for span in spans for change in span.window_fail]
    inside = int(np.argmax(np.abs(offsets) <= 250e-12))
    print(f"window_fail {window}, first edge inside the window is cycle {inside}")
    assert window == [(pytest.approx(START + 400e-12, abs=1e-18), 1), (pytest.approx(START + inside * PERIOD + 400e-12, abs=1e-18), 0)]
    assert inside > 0


def test_leading_fb_raises_window_fail_too():
    _, records, spans = from_offset(load(), -300e-12, 3)
    assert records[0].offset_s == pytest.approx(-300e-12, abs=1e-12)
    assert spans[0].window_fail == [(pytest.approx(START + 400e-12, abs=1e-18), 1)]


def test_small_step_follows_the_linear_view():
    parameters = load()
    _, kvco = linear.lock_point(parameters, 3)
    step = 20e-12
    _, records, _ = from_offset(parameters, step, 160)
    times = np.array([record.ref_edge_s for record in records]) - START
    offsets = np.array([record.offset_s for record in records])

    # The pump's charge lands at the edge itself, so the linear view with its delay of half a
    # period is read half a period later; without the delay it should agree more closely still
    delayed = step * linear.error_step_response(parameters, CODE, kvco, times + PERIOD / 2)
    prompt = step * linear.error_step_response(parameters, CODE, kvco, times + PERIOD / 2, delay_s=0.0)
    delayed_error, prompt_error = (np.max(np.abs(offsets - model)) / step for model in (delayed, prompt))
    print(f"worst difference from the linear step response: {delayed_error:.2%} of the step with the "
          f"sampling delay, {prompt_error:.2%} without")
    assert offsets.min() < -0.1 * step
    assert delayed_error < 0.05
    assert prompt_error < 0.015


# Pump charge and static offset

@pytest.mark.parametrize("offset_s", [100e-12, -100e-12])
def test_one_cycle_moves_the_exact_charge(offset_s):
    parameters = load(pump=Pump(up_a=[200e-6] * 16, down_a=[190e-6] * 16))
    _, records, _ = from_offset(parameters, offset_s, 2)
    c1, c_shunt = parameters.filter.c1_f, parameters.filter.c_shunt_f
    charge = [c1 * record.zero_v + c_shunt * record.vctrl_v for record in records]

    # Between the two edges: the rest of the first cycle's pulses, and a leading fb's down pulse
    # of the second cycle up to its reference edge
    first, second = records[0].offset_s, records[1].offset_s
    expected = 200e-6 * (max(first, 0) + 550e-12) - 190e-6 * 550e-12 - 190e-6 * max(-second, 0)
    print(f"offsets {first * 1e12:.3f} and {second * 1e12:.3f} ps: {(charge[1] - charge[0]) * 1e15:.4f} fC "
          f"against {expected * 1e15:.4f} fC")
    assert charge[1] - charge[0] == pytest.approx(expected, rel=1e-6, abs=0)
    assert np.sign(second) == np.sign(offset_s) and abs(second) < abs(first)


@pytest.mark.parametrize("up_a, down_a", [(200e-6, 204e-6), (204e-6, 200e-6)])
def test_mismatch_leaves_a_static_offset(up_a, down_a):
    parameters = load(pump=Pump(up_a=[up_a] * 16, down_a=[down_a] * 16))
    _, records, _ = from_offset(parameters, 0.0, 250)

    # The longer pulse belongs to the weaker branch
    expected = 550e-12 * (down_a - up_a) / min(up_a, down_a)
    final = records[-1].offset_s
    print(f"up {up_a * 1e6:.0f} uA, down {down_a * 1e6:.0f} uA: static offset {final * 1e12:.3f} ps, "
          f"reset pulse times mismatch {expected * 1e12:.3f} ps")
    assert final == pytest.approx(expected, rel=0.01, abs=0)
    assert abs(records[-1].offset_s - records[-10].offset_s) < 0.01e-12


# Power-up, preset and lock

def test_lock_from_preset_at_the_middle_tap():
    parameters = load()
    v_lock, _ = linear.lock_point(parameters, 3)
    loop = EdgeLoop(parameters, ref_delay_s=START)

    # Powered down, fb stays low
    spans = run(loop, 0, 10, Controls(band=3, preset=2, pd=True))
    assert not any(span.fb for span in spans)
    assert all(record.offset_s is None for span in spans for record in span.cycles)

    # Released with the middle tap, fb free-runs until start-up has passed
    release = loop.time
    spans = run(loop, 10, 80, Controls(band=3, preset=2, pd=False))
    rises = np.array([time for span in spans for time, level in span.fb if level])
    free = rises[rises < release + 200e-9]
    print(f"{len(free)} free-running fb edges, period {np.diff(free).mean() * 1e9:.4f} ns")
    assert np.diff(free) == pytest.approx(1 / 280e6, rel=1e-9, abs=0)
    assert spans[-1].cycles[-1].vctrl_v == pytest.approx(0.6, abs=1e-3)

    # Closed, the loop pulls in from 6.443 GHz
    spans = run(loop, 90, 500, LOCKED)
    records = [record for span in spans for record in span.cycles]
    window = [change for span in spans for change in span.window_fail]
    print(f"last offset {records[-1].offset_s * 1e12:.4f} ps, vctrl {records[-1].vctrl_v * 1e3:.3f} mV "
          f"against {v_lock * 1e3:.3f} mV, window_fail {window}")
    assert all(abs(record.offset_s) < 1e-12 for record in records[-20:])
    assert records[-1].vctrl_v == pytest.approx(v_lock, abs=0.1e-3)
    assert window[-1][1] == 0 and window[-1][0] < records[-20].ref_edge_s


def test_preset_settles_on_each_tap():
    parameters = load()
    for preset, tap in ((1, 0.3), (3, 0.9)):
        loop = EdgeLoop(parameters, ref_delay_s=START)
        spans = run(loop, 0, 100, Controls(band=3, preset=preset, pd=False))
        assert spans[-1].cycles[-1].vctrl_v == pytest.approx(tap, abs=1e-4)
        assert spans[-1].cycles[-1].zero_v == pytest.approx(tap, abs=1e-4)


def test_open_loop_fb_follows_the_frequency_offset():
    parameters = load()
    v_lock, _ = linear.lock_point(parameters, 3)
    loop = EdgeLoop(parameters, ref_delay_s=START, running=True)
    loop.set_state(v_lock, v_lock, 0.0)
    loop.frequency_offset_hz = 6.4e6
    spans = run(loop, 0, 20, dataclasses.replace(LOCKED, cp_en=False))
    edges = [edge for span in spans for edge in span.fb]
    rises = np.array([time for time, level in edges if level])
    falls = np.array([time for time, level in edges if not level])
    period = 32 / (6.4e9 + 6.4e6)
    print(f"open-loop fb period {np.diff(rises).mean() * 1e12:.4f} ps against {period * 1e12:.4f} ps")
    assert np.diff(rises) == pytest.approx(period, rel=1e-9, abs=0)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(period / 2, rel=1e-9, abs=0)
    assert all(level != previous for (_, level), (_, previous) in zip(edges[1:], edges))


def test_fb_held_low_raises_window_fail():
    loop, _, _ = from_offset(load(), 0.0, 2)
    loop.fb_enabled = False
    spans = run(loop, 2, 3, LOCKED)
    assert [change for span in spans for change in span.window_fail] == [(pytest.approx(START + 2 * PERIOD + 400e-12, abs=1e-18), 1)]
    assert all(level == 0 for span in spans for _, level in span.fb)
    assert spans[-1].cycles[-1].offset_s is None


# Garbled input

def test_garbled_controls_and_parameters_raise():
    parameters = load()
    loop = EdgeLoop(parameters, running=True)
    for controls in (Controls(band=8), Controls(cp_code=16), Controls(preset=4)):
        with pytest.raises(ModelError):
            loop.advance(1e-9, controls)
    loop.advance(2e-9, LOCKED)
    with pytest.raises(ModelError):
        loop.advance(1e-9, LOCKED)
    with pytest.raises(ParameterError):
        EdgeLoop(load(detector=Detector(reset_pulse_s=550e-12, window_s=250e-12, window_delay_s=100e-12)))
    with pytest.raises(ModelError):
        EdgeLoop(parameters).set_state(0.5, 0.5, 0.0)


def test_one_band_tuning_runs_the_loop_as_the_full_tuning_does():
    parameters = load()
    tuning = BandTuning(3, *parameters.tuning.curves[3])
    alone = dataclasses.replace(parameters, tuning=tuning)
    v_lock, _ = linear.lock_point(parameters, 3)
    offsets = []
    for case in (parameters, alone):
        loop = EdgeLoop(case, ref_delay_s=START, running=True)
        loop.set_state(v_lock, v_lock, 100e-12)
        offsets.append([record.offset_s for span in run(loop, 0, 10, LOCKED) for record in span.cycles])
    assert len(offsets[0]) == 10 and offsets[1] == offsets[0]
    with pytest.raises(ParameterError):
        tuning.frequency(4, 0.6)
    with pytest.raises(ParameterError):
        BandTuning(3, [0.3, 0.6, 0.9], [6.4e9, 6.3e9, 6.5e9])


# Varactor shares

def test_held_vctrl_step_reaches_the_tank_in_three_shares():
    varactor = Varactor(immediate_share=0.8, tau_s=2e-9, slow_share=0.03, slow_tau_s=1e-6)
    parameters = load(varactor=varactor)
    loop = EdgeLoop(parameters, running=True)
    loop.set_state(0.6, 0.6, 0.0)
    held = Controls(band=3, cp_code=CODE, cp_en=False, preset=0, pd=False)
    loop.advance(1e-9, held)

    # Step vctrl and C1 together, so no current flows in R
    loop.state[[V1, V2]] += 0.02
    start = loop.time
    for elapsed in (0.0, 40e-9, 1e-6, 10e-6):
        loop.advance(start + elapsed, held)
        effective = (loop._frequency(held, loop.state)[2] - 0.6) / 0.02
        expected = 0.8 + 0.17 * (1 - np.exp(-elapsed / 2e-9)) + 0.03 * (1 - np.exp(-elapsed / 1e-6))
        print(f"{elapsed * 1e9:g} ns after the step: share {effective:.5f} against {expected:.5f}")
        assert effective == pytest.approx(expected, abs=1e-6)


def test_bias_pins_hold_no_slow_share_through_start_up():
    varactor = Varactor(immediate_share=0.8, tau_s=2e-9, slow_share=0.03, slow_tau_s=30e-6)
    loop = EdgeLoop(load(varactor=varactor), ref_delay_s=START)
    run(loop, 0, 60, Controls(band=3, preset=2, pd=False))
    print(f"vctrl {loop.state[V2]:.6f} V, slow share's state {loop.state[SLOW]:.6f} V after start-up")
    # Without the bypass the slow state would have risen by only 4 mV in the 200 ns of start-up
    assert loop.state[V2] == pytest.approx(0.6, abs=1e-4)
    assert loop.state[SLOW] == pytest.approx(0.6, abs=1e-3)


def test_small_step_with_a_slow_share_follows_the_linear_view():
    parameters = load(varactor=Varactor(immediate_share=0.8, tau_s=2e-9, slow_share=0.05, slow_tau_s=0.3e-6))
    _, kvco = linear.lock_point(parameters, 3)
    step = 20e-12
    _, records, _ = from_offset(parameters, step, 160)
    times = np.array([record.ref_edge_s for record in records]) - START
    offsets = np.array([record.offset_s for record in records])
    prompt = step * linear.error_step_response(parameters, CODE, kvco, times + PERIOD / 2, delay_s=0.0)
    error = np.max(np.abs(offsets - prompt)) / step
    print(f"worst difference from the linear step response: {error:.2%} of the step")
    assert error < 0.015


def test_varactor_changed_after_loading_raises():
    parameters = load()
    parameters.varactor.slow_share = 0.5
    with pytest.raises(ParameterError):
        EdgeLoop(parameters)
