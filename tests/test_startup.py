"""Start-up bench measurements"""

import numpy as np
import pytest

from benches import startup
from fintank import measure

RELEASE = 30e-9
TANK_HZ = 2e9
SWING = 0.4
TAP = 0.6
FREE_PERIOD = 7e-9
STEP = 10e-12


def envelope(time, begin, tau):
    grown = SWING * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))
    return np.maximum(grown, 1e-6)


def waveforms(tank_begin=40e-9, tank_tau=5e-9, vctrl_tau=10e-9, fb_switch=60e-9, stop=200e-9):
    """Saved vectors of a synthetic start-up: the tank grows from tank_begin, fb free-runs until
    fb_switch and then divides the tank by 32, and vctrl settles onto the tap from release."""
    time = np.arange(0, stop, STEP)
    tank = envelope(time, tank_begin, tank_tau) * np.sin(2 * np.pi * TANK_HZ * time)

    # fb toggles every 16 tank cycles after the switch, and every half free period before it
    free_edges = np.arange(RELEASE + 1e-9, fb_switch, FREE_PERIOD / 2)
    first = np.ceil(fb_switch * TANK_HZ / 16) * 16 / TANK_HZ
    divided_edges = np.arange(first, stop, 16 / TANK_HZ)
    toggles = np.concatenate([free_edges, divided_edges])
    fb = 1.2 * (np.searchsorted(toggles, time) % 2)

    vctrl = TAP * (1 - np.exp(-np.clip(time - RELEASE, 0, None) / vctrl_tau))
    return {"time": time, "v(tankp)": 0.6 + tank / 2, "v(tankn)": 0.6 - tank / 2, "v(fb)": fb,
            "v(vctrl)": vctrl, "v(vtap_mid)": np.full_like(time, TAP), "v(xfilter.zero)": vctrl}


def test_cycle_amplitudes_of_steady_sine():
    time = np.arange(0, 20e-9, STEP)
    ends, amplitudes = startup.cycle_amplitudes(time, SWING * np.sin(2 * np.pi * TANK_HZ * time))
    assert len(ends) == pytest.approx(20e-9 * TANK_HZ - 1, abs=1)
    assert amplitudes == pytest.approx(SWING, rel=0.01)


def test_tank_start_at_tau_times_log_ten():
    data = waveforms(tank_begin=40e-9, tank_tau=5e-9)
    difference = data["v(tankp)"] - data["v(tankn)"]
    started, settled, _, _ = startup.tank_start(data["time"], difference, RELEASE)
    assert settled == pytest.approx(SWING, rel=0.01)
    assert started == pytest.approx(10e-9 + 5e-9 * np.log(10), abs=0.6e-9)


def test_tank_that_never_starts_raises():
    data = waveforms(tank_begin=1.0)
    with pytest.raises(startup.StartupError):
        startup.tank_start(data["time"], data["v(tankp)"] - data["v(tankn)"], RELEASE)


def test_fb_start_at_first_divided_edge():
    found = startup.oscillator_figures(waveforms(tank_begin=40e-9, tank_tau=2e-9, fb_switch=70e-9), 1.2, RELEASE)
    first = np.ceil(70e-9 * TANK_HZ / 16) * 16 / TANK_HZ
    # Rising fb edges are every other toggle, so the first divided rising edge is one of the next two
    assert found["fb_start_s"] + RELEASE in (pytest.approx(first, abs=20e-12),
                                             pytest.approx(first + 16 / TANK_HZ, abs=20e-12))


def test_fb_at_ratio_before_tank_runs_does_not_count():
    tank_edges = np.arange(0, 200e-9, 1 / TANK_HZ)
    fb_edges = np.arange(RELEASE + 1e-9, 200e-9, 32 / TANK_HZ)
    ends = tank_edges[1:]
    amplitudes = np.where(ends < 100e-9, 0.01, SWING)
    start = startup.fb_start(fb_edges, tank_edges, ends, amplitudes, SWING, RELEASE)
    assert start + RELEASE > 100e-9
    assert start + RELEASE < 100e-9 + 2 * 32 / TANK_HZ


def test_fb_two_percent_off_never_counts():
    tank_edges = np.arange(0, 200e-9, 1 / TANK_HZ)
    fb_edges = np.arange(RELEASE + 1e-9, 200e-9, 1.02 * 32 / TANK_HZ)
    with pytest.raises(startup.StartupError):
        startup.fb_start(fb_edges, tank_edges, tank_edges[1:], np.full(len(tank_edges) - 1, SWING), SWING, RELEASE)


def test_free_running_rate_before_tank():
    data = waveforms(tank_begin=80e-9, fb_switch=100e-9)
    found = startup.oscillator_figures(data, 1.2, RELEASE)
    assert found["free_running_fb_hz"] == pytest.approx(1 / FREE_PERIOD, rel=1e-3)


def test_no_free_running_period_gives_none():
    fb_edges = np.array([RELEASE + 1e-9, 60e-9])
    ends = np.arange(0, 200e-9, 1 / TANK_HZ)[1:]
    amplitudes = np.where(ends < 50e-9, 0.0, SWING)
    assert startup.free_running_rate(fb_edges, ends, amplitudes, SWING, RELEASE) is None


def test_preset_settles_at_tau_times_log_hundred():
    data = waveforms(vctrl_tau=20e-9, stop=250e-9)
    settled = startup.preset_settle(data["time"], data["v(vctrl)"], TAP, RELEASE)
    assert settled == pytest.approx(20e-9 * np.log(100), abs=1.1e-9)


def test_preset_from_above_settles_too():
    data = waveforms(stop=250e-9)
    vctrl = 2 * TAP - data["v(vctrl)"]
    settled = startup.preset_settle(data["time"], vctrl, TAP, RELEASE)
    assert settled == pytest.approx(10e-9 * np.log(100), abs=1.1e-9)


def test_vctrl_short_of_tap_raises():
    data = waveforms(stop=250e-9)
    with pytest.raises(startup.StartupError):
        startup.preset_settle(data["time"], 0.95 * data["v(vctrl)"], TAP, RELEASE)


def test_missing_tap_raises():
    data = waveforms(stop=250e-9)
    with pytest.raises(startup.StartupError):
        startup.preset_settle(data["time"], data["v(vctrl)"], float("nan"), RELEASE)


@pytest.mark.parametrize("tank_tau, vctrl_tau, latest", [(5e-9, 20e-9, "preset_settle_s"),
                                                         (20e-9, 5e-9, "tank_start_s")])
def test_startup_is_latest_piece(tank_tau, vctrl_tau, latest):
    data = waveforms(tank_tau=tank_tau, vctrl_tau=vctrl_tau, fb_switch=45e-9, stop=250e-9)
    found = startup.figures(data, data, 1.2, TAP, RELEASE)
    pieces = [found[name] for name in ("tank_start_s", "fb_start_s", "preset_settle_s")]
    assert found["startup_s"] == max(pieces) == found[latest]
    assert found["startup_s"] > 1.5 * min(pieces)


def test_preset_from_its_own_run():
    # A short oscillator run and a long preset run, as the bench makes them
    oscillator = waveforms(tank_tau=3e-9, fb_switch=45e-9, stop=120e-9)
    preset = waveforms(vctrl_tau=25e-9, stop=400e-9)
    found = startup.figures(oscillator, preset, 1.2, TAP, RELEASE)
    assert found["preset_settle_s"] == pytest.approx(25e-9 * np.log(100), abs=1.1e-9)
    assert found["startup_s"] == found["preset_settle_s"]


def test_preset_short_of_tap_in_own_run_raises():
    oscillator = waveforms(tank_tau=3e-9, fb_switch=45e-9, stop=120e-9)
    preset = waveforms(vctrl_tau=100e-9, stop=250e-9)
    with pytest.raises(startup.StartupError, match="vctrl ends"):
        startup.figures(oscillator, preset, 1.2, TAP, RELEASE)


def test_missing_vector_raises():
    data = waveforms()
    del data["v(fb)"]
    with pytest.raises(startup.StartupError, match="oscillator run"):
        startup.figures(data, waveforms(), 1.2, TAP, RELEASE)


def test_missing_preset_vector_raises():
    data = waveforms()
    del data["v(vctrl)"]
    with pytest.raises(startup.StartupError, match="preset run"):
        startup.figures(waveforms(), data, 1.2, TAP, RELEASE)


def test_garbled_trace_raises():
    data = waveforms()
    data["v(tankp)"][500] = np.nan
    with pytest.raises(measure.MeasurementError):
        startup.oscillator_figures(data, 1.2, RELEASE)


def test_decks_share_supplies_and_release():
    running = startup.body("running", oscillator=True).splitlines()
    held = startup.body("held", oscillator=False, stop=startup.PRESET_STOP,
                        max_step=startup.PRESET_STEP).splitlines()
    for prefix in ("vdda ", "vddd ", "vcontrol ", "vpd ", "xpd_buffer ", "rpreset0 ", "rpreset1 ", "xfilter ", "xbias "):
        assert [line for line in running if line.startswith(prefix)] == [line for line in held if line.startswith(prefix)]


def test_preset_deck_holds_core_and_drops_chain():
    held = startup.body("held", oscillator=False, stop=startup.PRESET_STOP, max_step=startup.PRESET_STEP)
    lines = {line.split()[0]: line.split() for line in held.splitlines() if line.strip() and line[0] in "xX"}
    assert lines["xvco"][7] == "0"
    assert "xcoil" in lines
    assert not {"xdiv2", "xconvert", "xdiv16", "xdriver"} & set(lines)


def test_oscillator_deck_runs_core_and_chain():
    running = startup.body("running", oscillator=True)
    lines = {line.split()[0]: line.split() for line in running.splitlines() if line.strip() and line[0] in "xX"}
    assert lines["xvco"][7] == "ibias_vco"
    assert {"xdiv2", "xconvert", "xdiv16", "xdriver"} <= set(lines)
    assert f"{startup.OSCILLATOR_STOP:.6e}" in running



def test_tank_rate_stands_in_when_fb_never_free_runs():
    print("startup: fb with no whole period before the tank takes the tank's rate over 32")
    data = waveforms(tank_begin=RELEASE, fb_switch=RELEASE + 2e-9)
    found = startup.oscillator_figures(data, 1.2, RELEASE)
    assert found["free_running_from_tank"]
    assert found["free_running_fb_hz"] == pytest.approx(found["tank_hz"] / 32, rel=1e-9)
    assert found["tank_hz"] == pytest.approx(TANK_HZ, rel=1e-3)


def test_free_running_fb_is_not_taken_from_the_tank():
    found = startup.oscillator_figures(waveforms(), 1.2, RELEASE)
    assert not found["free_running_from_tank"]
    assert found["free_running_fb_hz"] == pytest.approx(1 / FREE_PERIOD, rel=1e-3)
