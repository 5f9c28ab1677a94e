"""Loop bench helper tests"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from benches import loop as bench
from fintank.model.edge import EdgeLoop
from fintank.model.parameters import LoopParameters, ParameterError

CASE = Path(__file__).parent / "cases" / "model_loop.json"


def test_running_parameters_let_a_running_model_start_without_start_up_figures():
    case = LoopParameters.from_json(CASE.read_text())
    measured = dataclasses.replace(case, startup_s=0.0,
                                   divider=dataclasses.replace(case.divider, free_running_fb_hz=0.0),
                                   detector=dataclasses.replace(case.detector, window_s=np.nan,
                                                                window_delay_s=np.nan))
    with pytest.raises(ParameterError):
        EdgeLoop(measured, running=True)
    running = bench.running_parameters(measured)
    EdgeLoop(running, running=True).set_state(0.6, 0.6, 0.0)
    assert running.startup_s == 0 and running.divider.free_running_fb_hz == np.inf
    assert running.detector.window_s == np.inf and running.detector.window_delay_s == np.inf
    assert running.detector.reset_pulse_s == case.detector.reset_pulse_s
    assert running.divider.delay_s == case.divider.delay_s and running.filter == case.filter


def test_settled_state_is_read_half_a_period_before_the_last_edge():
    time = np.linspace(0, 100e-9, 10001)
    data = {"time": time, "v(xdut.vctrl)": 0.6 + 1e6 * time, bench.ZERO: 0.5 + 2e6 * time}
    lock = {"ref_edges": np.array([10e-9, 15e-9, 20e-9]), "nearest": np.array([300e-12, 40e-12, 12e-12])}
    settled = bench.settled_state(data, lock)
    assert settled["vctrl"] == pytest.approx(0.6 + 1e6 * 17.5e-9, abs=1e-9)
    assert settled["zero"] == pytest.approx(0.5 + 2e6 * 17.5e-9, abs=1e-9)
    assert settled["offset"] == pytest.approx(12e-12, abs=1e-18)


def test_check_deck_starts_from_the_settled_r_c1_node_and_an_idle_pump():
    settings = dict(band=3, code=5, vctrl=0.6123, ref_delay=1e-9, enable_at=6e-9, stop=60e-9,
                    vectors=["v(fb)"], name="check_lag", enabled=True)
    lines = bench.body(zero=0.61, idle=True, **settings).splitlines()
    assert ".ic v(xdut.xfilter.zero)=0.610000 v(xdut.xpfd.qup)=0 v(xdut.xpfd.qdn)=0" in lines
    assert not [line for line in bench.body(**settings).splitlines() if line.startswith(".ic")]
