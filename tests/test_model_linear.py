"""Linear loop view tests"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from fintank.model import linear
from fintank.model.parameters import Filter, LoopParameters, ParameterError, Tuning, Varactor

CASE = Path(__file__).parent / "cases" / "model_loop.json"


def load(**changes):
    return dataclasses.replace(LoopParameters.from_json(CASE.read_text()), **changes)


# Lock point

def test_lock_point_of_a_straight_curve():
    parameters = load()
    for band, middle_hz in ((3, 6.44286e9), (2, 6.27857e9)):
        v_lock, kvco = linear.lock_point(parameters, band)
        print(f"band {band}: lock at {v_lock * 1e3:.2f} mV, {kvco / 1e6:.1f} MHz/V")
        assert v_lock == pytest.approx(0.6 + (6.4e9 - middle_hz) / 470e6, abs=1e-6)
        assert kvco == pytest.approx(470e6, rel=1e-6)


def test_lock_point_out_of_reach_raises():
    parameters = load()
    for band in (0, 7):
        with pytest.raises(linear.LinearError):
            linear.lock_point(parameters, band)
    with pytest.raises(ParameterError):
        linear.lock_point(parameters, 8)


# Crossover and margin

def test_crossover_of_a_textbook_type_two_loop():
    # With no shunt capacitance and no varactor lag, |G| = K sqrt(1 + (w tau)^2) / w^2
    parameters = load(filter=Filter(r_ohm=6e3, c1_f=28e-12, c2_f=1e-18, c_vctrl_f=0.0),
                      varactor=Varactor(immediate_share=1.0, tau_s=5e-9))
    code, kvco = 5, 470e6
    gain = 260e-6 * kvco / (32 * 28e-12)
    tau = 6e3 * 28e-12
    omega = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    margin = math.degrees(math.atan(omega * tau)) - math.degrees(omega * 2.5e-9)

    bandwidth, found = linear.crossover_and_margin(parameters, code, kvco)
    print(f"textbook loop: {bandwidth / 1e6:.4f} MHz against {omega / 2 / math.pi / 1e6:.4f} MHz, "
          f"margin {found:.3f} against {margin:.3f} degrees")
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert found == pytest.approx(margin, abs=1e-3)
    assert abs(linear.open_loop(parameters, code, kvco, [bandwidth])[0]) == pytest.approx(1.0, rel=1e-9)


def test_margin_falls_with_a_resistor_ten_times_too_small():
    parameters = load()
    _, kvco = linear.lock_point(parameters, 3)
    bandwidth, margin = linear.crossover_and_margin(parameters, 5, kvco)
    faulty = load(filter=dataclasses.replace(parameters.filter, r_ohm=600.0))
    faulty_bandwidth, faulty_margin = linear.crossover_and_margin(faulty, 5, kvco)
    print(f"R 6 kOhm: {bandwidth / 1e6:.2f} MHz, {margin:.1f} degrees; "
          f"R 600 Ohm: {faulty_bandwidth / 1e6:.2f} MHz, {faulty_margin:.1f} degrees")
    assert 3.0e6 < bandwidth < 4.2e6 and 58 < margin < 68
    assert faulty_margin < 20


def test_margin_counts_the_sampling_delay():
    parameters = load()
    slower = load(ref_hz=100e6, ratio=64)
    _, margin = linear.crossover_and_margin(parameters, 5, 470e6)
    bandwidth, slower_margin = linear.crossover_and_margin(slower, 5, 940e6)
    # The same loop sampled half as often loses the extra delay of 2.5 ns at the crossover
    assert margin - slower_margin == pytest.approx(math.degrees(2 * math.pi * bandwidth * 2.5e-9), rel=1e-6)


def test_phase_is_unwrapped_far_above_the_crossover():
    phase = linear.open_loop_phase_deg(load(), 5, 470e6, [1e3, 1e9])
    assert phase[0] == pytest.approx(-180, abs=1)
    assert phase[1] < -360


# Step response

def test_error_step_response_starts_at_one_and_settles():
    response = linear.error_step_response(load(), 5, 470e6, [0.0, 2e-6])
    assert response[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(response[1]) < 1e-3


# Garbled input

def test_garbled_parameters_raise():
    data = json.loads(CASE.read_text())
    data["tuning"]["middle_hz"].pop()
    with pytest.raises(ParameterError):
        LoopParameters.from_json(json.dumps(data))
    with pytest.raises(ParameterError):
        Filter(r_ohm=-6e3, c1_f=28e-12, c2_f=0.2e-12, c_vctrl_f=0.9e-12)
    with pytest.raises(ParameterError):
        Tuning(middle_v=0.6, middle_hz=list(np.linspace(5.95e9, 7.10e9, 8))[::-1], curves={3: ([0, 0.6, 1.2], [1, 2, 3])})


def test_bad_gain_or_frequency_raises():
    parameters = load()
    with pytest.raises(linear.LinearError):
        linear.open_loop(parameters, 5, 0.0, [1e6])
    with pytest.raises(linear.LinearError):
        linear.open_loop(parameters, 5, 470e6, [-1e6])
    with pytest.raises(ParameterError):
        linear.crossover_and_margin(parameters, 16, 470e6)


# Varactor shares

SLOW = Varactor(immediate_share=0.8, tau_s=2e-9, slow_share=0.03, slow_tau_s=30e-6)


@pytest.mark.parametrize("offset_hz, share", [(0.0, 1.0), (1e-3, 1.0), (700e3, 0.97), (1e12, 0.8)])
def test_varactor_gain_with_a_slow_share(offset_hz, share):
    parameters = load(varactor=SLOW)
    gain = linear.varactor_gain(parameters, 470e6, 2j * np.pi * offset_hz)
    print(f"{offset_hz:g} Hz: {abs(gain) / 1e6:.3f} MHz/V")
    assert abs(gain) == pytest.approx(share * 470e6, rel=2e-3)


def test_slow_share_lowers_the_bandwidth_by_its_share():
    _, kvco = linear.lock_point(load(), 3)
    plain = linear.crossover_and_margin(load(varactor=Varactor(0.8, 2e-9)), 5, kvco)
    slow = linear.crossover_and_margin(load(varactor=SLOW), 5, kvco)
    lower = linear.crossover_and_margin(load(varactor=Varactor(0.8, 2e-9)), 5, kvco * 0.97)
    print(f"bandwidth {plain[0] / 1e6:.4f} MHz plain, {slow[0] / 1e6:.4f} with the slow share, "
          f"{lower[0] / 1e6:.4f} with 3 % less gain")
    assert slow[0] < plain[0]
    assert slow[0] == pytest.approx(lower[0], rel=2e-3)
    assert slow[1] == pytest.approx(lower[1], abs=0.2)


def test_step_response_polynomials_follow_the_open_loop():
    parameters = load(varactor=SLOW)
    unit = 1 / parameters.ref_hz
    numerator, denominator = linear._polynomials(parameters, 5, 470e6, unit, 0.0)
    frequencies = np.array([1e3, 30e3, 1e6, 5e6, 50e6])
    s = 2j * np.pi * frequencies * unit
    rational = np.polyval(numerator, s) / np.polyval(denominator, s)
    exact = linear.open_loop(load(varactor=SLOW, ref_hz=1e30), 5, 470e6, frequencies)
    assert rational == pytest.approx(exact, rel=1e-9)


def test_old_parameter_files_read_with_no_slow_share():
    varactor = load().varactor
    assert (varactor.slow_share, varactor.slow_tau_s, varactor.fast_share) == (0.0, 0.0, pytest.approx(0.19))


@pytest.mark.parametrize("fields", [
    {"immediate_share": 0.0},
    {"tau_s": -1e-9},
    {"slow_share": 0.3},
    {"slow_share": 1.0, "immediate_share": 0.5},
    {"slow_share": 0.03, "slow_tau_s": 1e-9},
    {"slow_share": 0.03},
    {"slow_share": float("nan"), "slow_tau_s": 30e-6},
    {"slow_share": "0.03", "slow_tau_s": 30e-6},
])
def test_garbled_varactor_raises(fields):
    data = json.loads(CASE.read_text())
    data["varactor"].update(fields)
    with pytest.raises(ParameterError):
        LoopParameters.from_json(json.dumps(data))
