"""ISF and phase noise tests"""

import numpy as np
import pytest

from fintank import isf

KT = 1.380649e-23 * 300.0


def test_sinusoidal_isf_rms():
    print("fit of a sampled cosine ISF")
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    fitted = isf.Isf.fit(phases, np.cos(phases))
    assert fitted.rms == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert fitted.dc == pytest.approx(0, abs=1e-12)
    assert fitted(np.array([0.0, np.pi]))[0] == pytest.approx(1.0)


def test_shifted_cosine_dc_term():
    print("dc term of a shifted cosine, in both signs")
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    for offset in (0.3, -0.2):
        fitted = isf.Isf.fit(phases, offset + 0.8 * np.cos(phases - 1.0))
        assert fitted.dc == pytest.approx(offset, abs=1e-9)
        assert fitted.rms == pytest.approx(np.sqrt(offset ** 2 + 0.32), rel=1e-9)


def test_tank_phase_noise_against_hand_value():
    print("resistor noise of an LC tank with the ideal ISF")
    # 1 pF, 1 V, 1 kohm, 1 MHz: L = kT / (R C^2 V^2 (2 pi f)^2) by hand
    resistance, capacitance, swing, offset = 1e3, 1e-12, 1.0, 1e6
    phases = 2 * np.pi * np.arange(16) / 16
    white = np.full(16, 4 * KT / resistance)
    s_phi = isf.phase_noise(np.cos(phases), white, np.zeros(16), 1e4, capacitance * swing, [offset])
    by_hand = KT / (resistance * capacitance ** 2 * swing ** 2 * (2 * np.pi * offset) ** 2)
    assert s_phi[0] / 2 == pytest.approx(by_hand, rel=1e-9)
    assert isf.ssb_dbc(s_phi)[0] == pytest.approx(10 * np.log10(by_hand), abs=1e-6)


def test_flicker_takes_the_dc_term_only():
    print("flicker converts through the ISF's mean")
    phases = 2 * np.pi * np.arange(16) / 16
    flicker = np.full(16, 1e-20)
    zero = isf.phase_noise(np.cos(phases), np.zeros(16), flicker, 1e4, 1e-12, [1e3])
    assert zero[0] == pytest.approx(0, abs=1e-30)
    shifted = isf.phase_noise(0.1 + np.cos(phases), np.zeros(16), flicker, 1e4, 1e-12, [1e3, 1e4])
    assert shifted[0] == pytest.approx(0.01 * 1e-20 * 10 / (1e-24 * (2 * np.pi * 1e3) ** 2), rel=1e-9)
    assert shifted[0] / shifted[1] == pytest.approx(1000, rel=1e-9)


def test_kicks_give_phase_and_advance():
    print("phases and advances of kicks on a synthetic pair of runs")
    period = 1 / 6.4e9
    plain = np.arange(200) * period
    kicks = np.array([10.25, 40.5, 70.75]) * period
    steps = np.array([2e-15, -3e-15, 1e-15])
    kicked = plain - np.array([steps[kicks < t].sum() for t in plain])
    assert isf.kick_phases(plain, kicks) == pytest.approx(2 * np.pi * np.array([0.25, 0.5, 0.75]))
    assert isf.kick_advances(plain, kicked, kicks) == pytest.approx(steps, abs=1e-20)


def test_edge_phase_noise_white_part():
    print("white edge jitter at the reference rate")
    sigma, rate = 1e-12, 200e6
    psd = isf.edge_phase_noise([1e6], [0.0], sigma ** 2, rate)
    assert psd[0] == pytest.approx((2 * np.pi * rate) ** 2 * sigma ** 2 / (rate / 2))


def test_band_power_of_flat_density():
    print("integral of a flat density")
    frequencies = np.logspace(3, 9, 61)
    assert isf.band_power(frequencies, np.full(61, 2.0), 1e6, 1e8) == pytest.approx(2.0 * (1e8 - 1e6), rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "gap", "negative", "slipped", "outside"])
def test_garbled_input_raises(case):
    print(f"garbled input: {case}")
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    with pytest.raises(isf.IsfError):
        if case == "nan":
            isf.Isf.fit(phases, np.where(phases > 1, np.cos(phases), np.nan))
        elif case == "short":
            isf.Isf.fit(phases[:4], np.cos(phases[:4]))
        elif case == "gap":
            isf.Isf.fit(phases / 2, np.cos(phases))
        elif case == "negative":
            isf.phase_noise(np.cos(phases), -np.ones(12), np.zeros(12), 1e4, 1e-12, [1e6])
        elif case == "slipped":
            plain = np.arange(50) / 6.4e9
            isf.kick_advances(plain, plain + 0.3 / 6.4e9, np.array([10.5 / 6.4e9]))
        else:
            isf.kick_phases(np.arange(50) / 6.4e9, np.array([60 / 6.4e9]))
