"""Phase noise and jitter tests"""

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fintank.model import noise
from fintank.model.parameters import LoopParameters, NoiseSource, Varactor

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "model_loop.json"
PLOT = ROOT / "scripts" / "plot_noise.py"
CODE, KVCO = 5, 470e6


def load(**changes):
    return dataclasses.replace(LoopParameters.from_json(CASE.read_text()), **changes)


# Integration

def test_jitter_of_a_flat_density():
    offsets = noise.offsets()
    density = 1e-14
    expected = math.sqrt(density * (100e6 - 10e3)) / (2 * math.pi * 6.4e9)
    found = noise.jitter_s({"flat": np.full_like(offsets, density)}, offsets)
    print(f"flat 1e-14 rad^2/Hz: {found * 1e15:.4f} fs against {expected * 1e15:.4f} fs")
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_jitter_of_a_falling_density_and_by_source():
    # 1e-4 / f^2 integrates to 1e-4 (1 / 10 kHz - 1 / 100 MHz)
    offsets = noise.offsets(points_per_decade=200)
    spectra = {"falling": 1e-4 / offsets ** 2, "flat": np.full_like(offsets, 1e-14)}
    falling = 1e-4 * (1 / 10e3 - 1 / 100e6)
    flat = 1e-14 * (100e6 - 10e3)
    by_source = noise.jitter_by_source(spectra, offsets)
    assert by_source["falling"] == pytest.approx(math.sqrt(falling) / (2 * math.pi * 6.4e9), rel=1e-4, abs=0)
    assert noise.jitter_s(spectra, offsets) == pytest.approx(math.sqrt(falling + flat) / (2 * math.pi * 6.4e9), rel=1e-4, abs=0)


def test_band_ends_between_offsets_are_cut():
    offsets = np.logspace(3, 9, 601)
    found = noise.integral(np.full_like(offsets, 2.0), offsets)
    assert found == pytest.approx(2.0 * (100e6 - 10e3), rel=1e-4)


def test_short_or_garbled_offsets_raise():
    offsets = noise.offsets()
    with pytest.raises(noise.NoiseError):
        noise.integral(np.ones(10), np.logspace(4, 7, 10))
    with pytest.raises(noise.NoiseError):
        noise.integral(np.ones_like(offsets), offsets[::-1])
    garbled = np.ones_like(offsets)
    garbled[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integral(garbled, offsets)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s({}, offsets)


# Reference

def test_reference_density():
    reference = noise.reference_source()
    assert reference.kind == "input"
    levels = noise.single_sideband_dbc(reference.at([10e3, 31.6228e3, 10e6, 100e6]))
    print(f"reference L(f) at 10 kHz, 31.6 kHz, 10 MHz, 100 MHz: {np.round(levels, 2)} dBc/Hz")
    assert reference.at([10e3])[0] == pytest.approx(2e-13, rel=1e-9, abs=0)
    assert reference.at([10e6])[0] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert levels[1] == pytest.approx(-140, abs=0.01)


# Shaping

def test_each_kind_is_shaped_as_expected():
    parameters = load()
    offsets = np.array([10e3, 100e6])
    shaping = noise.transfers(parameters, CODE, KVCO, offsets)
    current = parameters.pump.current(CODE)
    omega = 2 * math.pi * offsets[0]

    # Low offsets follow the reference, high offsets the oscillator
    assert shaping["input"][0] == pytest.approx(32 ** 2, rel=1e-3)
    assert shaping["output"][0] < 1e-6 and shaping["output"][1] == pytest.approx(1, abs=0.05)
    assert shaping["input"][1] < 1

    # In band the pump sees 2 pi N / I_cp, and R's noise that times omega C1
    assert shaping["pump"][0] == pytest.approx((2 * math.pi * 32 / current) ** 2, rel=1e-3)
    assert shaping["resistor"][0] == pytest.approx((2 * math.pi * 32 * omega * 28e-12 / current) ** 2, rel=1e-3)


def test_spectra_add_the_reference_and_keep_named_sources():
    parameters = load(noise={"vco": NoiseSource("output", [1e6], [1e-12])})
    offsets = noise.offsets(points_per_decade=20)
    spectra = noise.spectra(parameters, CODE, KVCO, offsets)
    assert set(spectra) == {"vco", "reference"}
    assert set(noise.spectra(parameters, CODE, KVCO, offsets, reference=False)) == {"vco"}
    jitter = noise.jitter_by_source(spectra, offsets)
    print(f"jitter by source: { {name: f'{value * 1e15:.1f} fs' for name, value in jitter.items()} }")
    assert noise.jitter_s(spectra, offsets) == pytest.approx(math.hypot(*jitter.values()), rel=1e-9, abs=0)


# Plot

def test_plot_of_written_spectra(tmp_path):
    parameters = load(noise={"vco": NoiseSource("output", [1e6], [1e-12]),
                             "pump": NoiseSource("pump", [1e6], [1e-22])})
    offsets = noise.offsets(points_per_decade=20)
    record, picture = tmp_path / "noise.csv", tmp_path / "noise.png"
    noise.write_csv(record, offsets, noise.spectra(parameters, CODE, KVCO, offsets))
    assert record.read_text().splitlines()[0] == "offset_hz,vco,pump,reference"

    result = subprocess.run([sys.executable, str(PLOT), str(record), str(picture)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[16:24] == (700).to_bytes(4, "big") + (450).to_bytes(4, "big")


@pytest.mark.parametrize("text", [
    None,
    "offset_hz,vco\n1e4,-80\n1e5,oops\n",
    "offset,vco\n1e4,-80\n1e5,-100\n",
    "offset_hz,vco\n1e5,-80\n1e4,-100\n",
    "offset_hz,vco,pump\n1e4,-80\n1e5,-100\n",
])
def test_plot_of_a_missing_or_garbled_record_fails(tmp_path, text):
    record = tmp_path / "noise.csv"
    if text is not None:
        record.write_text(text)
    result = subprocess.run([sys.executable, str(PLOT), str(record), str(tmp_path / "noise.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "plot_noise failed" in result.stderr
    assert not (tmp_path / "noise.png").exists()


# Supply noise

def test_density_limit_of_a_known_transfer():
    # A transfer of 1e14 / f^2 integrates to 1e14 (1 / 10 kHz - 1 / 100 MHz) for 1 unit^2/Hz
    offsets = noise.offsets(points_per_decade=200)
    shaping = 1e14 / offsets ** 2
    spectra = {"flat": np.full_like(offsets, 1e-14)}
    budget = (2 * math.pi * 6.4e9 * 1.5e-12) ** 2
    spent = 1e-14 * (100e6 - 10e3)
    expected = math.sqrt((budget - spent) / (1e14 * (1 / 10e3 - 1 / 100e6)))
    found = noise.density_limit(shaping, spectra, offsets, 1.5e-12)
    print(f"density limit {found:.4e} per sqrt(Hz) against {expected:.4e}")
    assert found == pytest.approx(expected, rel=1e-4)

    # The source at that density brings the jitter to the limit exactly
    together = {**spectra, "supply": found ** 2 * shaping}
    assert noise.jitter_s(together, offsets) == pytest.approx(1.5e-12, rel=1e-6)

    # Four times the transfer halves the density
    assert noise.density_limit(4 * shaping, spectra, offsets, 1.5e-12) == pytest.approx(expected / 2, rel=1e-4)


def test_density_limit_is_zero_once_the_sources_reach_the_limit():
    offsets = noise.offsets()
    spectra = {"flat": np.full_like(offsets, 1e-10)}
    assert noise.jitter_s(spectra, offsets) > 1.5e-12
    assert noise.density_limit(1 / offsets ** 2, spectra, offsets, 1.5e-12) == 0.0


def test_supply_transfer_is_the_pushed_oscillator():
    parameters = load()
    offsets = np.array([10e3, 100e6])
    shaping = noise.supply_transfer(parameters, CODE, KVCO, -430e6, offsets)
    oscillator = noise.transfers(parameters, CODE, KVCO, offsets)["output"]
    print(f"vdda to phase: {shaping[0]:.3e} and {shaping[1]:.3e} rad^2 per V^2 at 10 kHz and 100 MHz")
    assert shaping == pytest.approx((430e6 / offsets) ** 2 * oscillator, rel=1e-12)
    assert shaping[1] == pytest.approx(4.3 ** 2, rel=0.1)
    assert shaping[0] < 1e-6 * (430e6 / 10e3) ** 2


def test_vdda_limit_of_the_case():
    parameters = load(noise={"vco": NoiseSource("output", [1e6], [1e-12])})
    offsets = noise.offsets()
    spectra = noise.spectra(parameters, CODE, KVCO, offsets)
    limit = noise.vdda_limit(parameters, CODE, KVCO, -430e6, spectra, offsets, 1.5e-12)
    supply = limit ** 2 * noise.supply_transfer(parameters, CODE, KVCO, -430e6, offsets)
    print(f"vdda limit of the case {limit * 1e9:.1f} nV/sqrt(Hz)")
    assert noise.jitter_s({**spectra, "supply": supply}, offsets) == pytest.approx(1.5e-12, rel=1e-6)
    assert noise.vdda_limit(parameters, CODE, KVCO, 430e6, spectra, offsets, 1.5e-12) == pytest.approx(limit, rel=1e-12)


@pytest.mark.parametrize("pushing, limit, spectra", [
    (np.nan, 1.5e-12, True), (0.0, 1.5e-12, True), (None, 1.5e-12, True),
    (-430e6, 0.0, True), (-430e6, np.nan, True), (-430e6, 1.5e-12, False),
])
def test_vdda_limit_of_a_missing_or_garbled_input_fails(pushing, limit, spectra):
    parameters = load()
    offsets = noise.offsets()
    found = {"flat": np.full_like(offsets, 1e-14)} if spectra else {}
    with pytest.raises(noise.NoiseError):
        noise.vdda_limit(parameters, CODE, KVCO, pushing, found, offsets, limit)


def test_slow_share_raises_the_oscillator_noise_inside_the_loop():
    # Between the bias filters' corner and the bandwidth the loop gain is high and 3 % lower
    plain = load(varactor=Varactor(immediate_share=0.8, tau_s=2e-9))
    slow = load(varactor=Varactor(immediate_share=0.8, tau_s=2e-9, slow_share=0.03, slow_tau_s=30e-6))
    offsets = np.array([10.0, 100e3])
    ratio = noise.transfers(slow, CODE, KVCO, offsets)["output"] / noise.transfers(plain, CODE, KVCO, offsets)["output"]
    print(f"oscillator noise with the slow share over that without: {ratio[0]:.5f} at 10 Hz, {ratio[1]:.5f} at 100 kHz")
    assert ratio[0] == pytest.approx(1.0, rel=1e-3)
    assert ratio[1] == pytest.approx(1 / 0.97 ** 2, rel=2e-3)
