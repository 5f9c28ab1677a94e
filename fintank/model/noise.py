"""Output phase noise and jitter"""

import csv

import numpy as np

from fintank.model import linear
from fintank.model.parameters import NoiseSource, ParameterError

JITTER_BAND_HZ = (10e3, 100e6)
OUTPUT_HZ = 32 * 200e6


class NoiseError(ParameterError):
    pass


def reference_source():
    """Phase noise of the 200 MHz reference at the PFD input.

    L(f) is -130 dBc/Hz at 10 kHz and falls by 20 dB a decade to a floor of -150 dBc/Hz, which
    it reaches at 100 kHz.
    """
    offsets_hz = [10e3, 100e3, 1e9]
    single_sideband_dbc = [-130.0, -150.0, -150.0]
    return NoiseSource("input", offsets_hz, [2 * 10 ** (level / 10) for level in single_sideband_dbc])


def offsets(points_per_decade=100, band_hz=JITTER_BAND_HZ):
    """Log-spaced offsets over the jitter band, both ends included."""
    low, high = np.log10(band_hz[0]), np.log10(band_hz[1])
    return np.logspace(low, high, int(round((high - low) * points_per_decade)) + 1)


def transfers(parameters, code, kvco_hz_per_v, offsets_hz):
    """|H|^2 from each kind of source to the output phase."""
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    s = 2j * np.pi * offsets_hz
    loop_filter = parameters.filter

    gain = linear.open_loop(parameters, code, kvco_hz_per_v, offsets_hz)
    sensitivity = 1 / (1 + gain)
    oscillator = 2 * np.pi * linear.varactor_gain(parameters, kvco_hz_per_v, s) / s

    # Series noise of R divides onto vctrl against the shunt and C1
    c1, c_shunt = loop_filter.c1_f, loop_filter.c_shunt_f
    resistor_to_vctrl = c1 / (c1 + c_shunt + s * loop_filter.r_ohm * c1 * c_shunt)

    return {
        "output": np.abs(sensitivity) ** 2,
        "input": parameters.ratio ** 2 * np.abs(gain * sensitivity) ** 2,
        "pump": np.abs(linear.filter_impedance(parameters, s) * oscillator * sensitivity) ** 2,
        "resistor": np.abs(resistor_to_vctrl * oscillator * sensitivity) ** 2,
    }


def spectra(parameters, code, kvco_hz_per_v, offsets_hz, reference=True):
    """Output phase noise S_phi in rad^2/Hz of every source.

    The plan's reference is added as the source "reference" unless the parameters hold one of that
    name or reference is False.
    """
    sources = dict(parameters.noise)
    if reference and "reference" not in sources:
        sources["reference"] = reference_source()
    if not sources:
        raise ParameterError("no noise source")

    shaping = transfers(parameters, code, kvco_hz_per_v, offsets_hz)
    return {name: source.at(offsets_hz) * shaping[source.kind] for name, source in sources.items()}


def integral(density, offsets_hz, band_hz=JITTER_BAND_HZ):
    """Integral of a density over the band, by the trapezoid rule in ln f on the offsets given.

    The offsets must rise and reach both ends of the band. The density at a band end that falls
    between two offsets is interpolated in log-log.
    """
    offsets_hz, density = np.asarray(offsets_hz, dtype=float), np.asarray(density, dtype=float)
    if offsets_hz.shape != density.shape or offsets_hz.ndim != 1 or len(offsets_hz) < 2:
        raise NoiseError("density and offsets must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(offsets_hz)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise NoiseError("density or offsets hold a value that is not finite, or a negative density")
    if np.any(np.diff(offsets_hz) <= 0) or offsets_hz[0] <= 0:
        raise NoiseError("offsets must be positive and rise")
    low, high = band_hz
    if offsets_hz[0] > low * (1 + 1e-9) or offsets_hz[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets {offsets_hz[0]:.3g} to {offsets_hz[-1]:.3g} Hz do not cover {low:.3g} to {high:.3g} Hz")

    # Cut the grid at the band ends
    inside = (offsets_hz > low) & (offsets_hz < high)
    grid = np.concatenate([[low], offsets_hz[inside], [high]])
    log_density = np.interp(np.log(grid), np.log(offsets_hz), np.log(np.maximum(density, 1e-300)))
    values = np.exp(log_density) * grid
    return float(np.trapezoid(values, np.log(grid)))


def jitter_by_source(spectra, offsets_hz, output_hz=OUTPUT_HZ):
    """RMS jitter in seconds that each source alone gives over the band."""
    return {name: np.sqrt(integral(density, offsets_hz)) / (2 * np.pi * output_hz) for name, density in spectra.items()}


def jitter_s(spectra, offsets_hz, output_hz=OUTPUT_HZ):
    """RMS jitter in seconds of all sources together over the band."""
    if not spectra:
        raise NoiseError("no spectrum to integrate")
    total = sum(integral(density, offsets_hz) for density in spectra.values())
    return np.sqrt(total) / (2 * np.pi * output_hz)


def density_limit(shaping, spectra, offsets_hz, jitter_limit_s, output_hz=OUTPUT_HZ):
    """Largest white density at one more source's input, in unit/sqrt(Hz), for which the jitter of
    all the spectra and that source together stays at jitter_limit_s. shaping is |H|^2 from the
    source's input to the output phase on offsets_hz. Zero when the spectra alone reach the limit."""
    shaping = np.asarray(shaping, dtype=float)
    if jitter_limit_s is None or not np.isfinite(jitter_limit_s) or jitter_limit_s <= 0:
        raise NoiseError(f"jitter limit {jitter_limit_s!r} is not a positive time")
    unit = integral(shaping, offsets_hz)
    if unit <= 0:
        raise NoiseError("the source's transfer integrates to nothing over the band")
    budget = (2 * np.pi * output_hz * jitter_limit_s) ** 2
    spent = (2 * np.pi * output_hz * jitter_s(spectra, offsets_hz, output_hz)) ** 2
    return float(np.sqrt(max(budget - spent, 0.0) / unit))


def supply_transfer(parameters, code, kvco_hz_per_v, pushing_hz_per_v, offsets_hz):
    """|H|^2 from vdda noise in V^2/Hz to the output phase: the oscillator pushed by K_push, whose
    phase (K_push / f)^2 the loop shapes as it does the oscillator's own noise."""
    if pushing_hz_per_v is None or not np.isfinite(pushing_hz_per_v) or pushing_hz_per_v == 0:
        raise NoiseError(f"supply pushing {pushing_hz_per_v!r} is not a finite, non-zero gain")
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    oscillator = transfers(parameters, code, kvco_hz_per_v, offsets_hz)["output"]
    return (pushing_hz_per_v / offsets_hz) ** 2 * oscillator


def vdda_limit(parameters, code, kvco_hz_per_v, pushing_hz_per_v, spectra, offsets_hz, jitter_limit_s):
    """White vdda noise density in V/sqrt(Hz) for which the jitter stays at jitter_limit_s with
    every source of spectra as it is."""
    shaping = supply_transfer(parameters, code, kvco_hz_per_v, pushing_hz_per_v, offsets_hz)
    return density_limit(shaping, spectra, offsets_hz, jitter_limit_s)


def single_sideband_dbc(density):
    """L(f) in dBc/Hz of a one-sided S_phi in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-30) / 2)


def write_csv(path, offsets_hz, spectra):
    """One row an offset: offset_hz, then L(f) of each source in dBc/Hz."""
    names = list(spectra)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + names)
        levels = [single_sideband_dbc(spectra[name]) for name in names]
        for row, offset in enumerate(offsets_hz):
            writer.writerow([f"{offset:.6g}"] + [f"{level[row]:.3f}" for level in levels])
