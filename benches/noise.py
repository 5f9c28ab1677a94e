"""Noise sources of the loop"""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from fintank import isf, measure, spice
from fintank.model import noise as model_noise
from fintank.model.parameters import NoiseSource

REFERENCE = 200e6
TARGET = 6.4e9
BOLTZMANN = 1.380649e-23

# Offsets of every returned spectrum, two a decade
OFFSETS = np.logspace(3, 8, 11)
NOISE_SWEEP = "dec 10 1e3 1e11"
# .noise wants an input source with an AC value; this one drives nothing
NOISE_INPUT = "Vnoise_input noise_input 0 dc 0 ac 1"

# ISF run: 24 kicks of 5 fC, 8 cycles apart, from 4 ns on
# 5 fC is about 1 % of q_max, and the amplitude recovers within 8 cycles to a few fs of phase.
STEP = 1 / (100 * TARGET)
KICK_START = 4e-9
KICKS = 24
KICK_CYCLES = 8
KICK_CHARGE = 5e-15
KICK_WIDTH = 6e-12
KICK_EDGE = 2e-12
HARMONICS = 3
# The coil's differential inductance, which turns f0 into the tank capacitance for q_max
COIL_HENRY = 1.2e-9

# Bias points of one cycle, and where the tank current is read
PHASES = 12
FLICKER_HZ = 1e4
WHITE_LOW_HZ = 1e7

# Edge path run: the TSPC needs about 6 ns to start, and the saved window then holds a whole fb
# period after the snapshot's lead-in, at 50 steps a tank cycle
CHAIN_START = 6e-9
CHAIN_STEP = 1 / (50 * TARGET)
# The snapshot starts 1.2 ns before the fb edge, to take in the converter's input edge at slow, and
# ends once the pump's switch gates have moved
CHAIN_WINDOW = (1.2e-9, 1.0e-9)

# A 1 MH choke holds a node's bias and leaves it free at every offset above 1 kHz. A stage's inputs
# get a 1 fH choke in that stage's own run, which holds them for AC as well.
CHOKE = "1e6"
SHORT = "1e-15"
# A stage slower than 10 mV/ns at its crossing is not switching
MIN_SLEW = 1e7

# Supply pushing: vdda moved each way at the lock point, frequency over the vco bench's window
PUSH_V = 0.06
PUSH_WINDOW = (2.2e-9, 4.0e-9)
PUSH_STEP = 1 / (50 * TARGET)
# Varactor bias steps for their gains into the tank
BIAS_STEP_V = 0.01

LIMITS = spice.ROOT / "signoff" / "fintank.limits.toml"


def log(text):
    # Write each line in one call, since the divider runs print from a second thread
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def oscillator(band, vctrl, vdd, chain=False, vdda=None, bias_steps=(0.0, 0.0)):
    """Coil and core in band at vctrl, biased by the bias cell with pd low, loaded by the divider and
    driver as benches/vco.py loads them. With chain, the converter, TSPC divider and PFD follow the
    divide-by-2 instead of its estimated load. vdda, when given, moves the supply of the core, coil
    and bias cell alone."""
    vdda = vdd if vdda is None else vdda
    lines = [f"Vdda vdda 0 {vdda:.6f}", f"Vddd vddd 0 {vdd}", "Vpd pd_source 0 0", "Rpd pd_source pd 1k"]
    for bit in range(3):
        lines += [f"Vband{bit} band{bit}_source 0 {vdd if band >> bit & 1 else 0}",
                  f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += [
        "Xbias pd ibias_core ibias_divider icp_ref ibias_driver vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias",
        "Cwire_ibias_core ibias_core 0 40f",
        "Cwire_ibias_divider ibias_divider 0 40f",
        "Cwire_ibias_driver ibias_driver 0 40f",
        "Cwire_icp_ref icp_ref 0 40f",
        "Cwire_vbias_hi vbias_hi 0 40f",
        "Cwire_vbias_lo vbias_lo 0 40f",
        # The pump's reference diode loads icp_ref
        "Xpump_reference icp_ref icp_ref 0 0 sg13_lv_nmos w=16u l=4u ng=4",
        "Xcoil outp outn vdda coil",
        "Xcore outp outn vctrl band0 band1 band2 ibias_core vbias_hi_core vbias_lo_core vdda 0 vco_core",
        # Steps on the varactor biases, for their gain into the tank
        f"Vstep_hi vbias_hi_core vbias_hi {bias_steps[0]}",
        f"Vstep_lo vbias_lo_core vbias_lo {bias_steps[1]}",
        "Cwire_p outp 0 20f",
        "Cwire_n outn 0 20f",
        "Xdivider outp outn divided_p divided_n ibias_divider vddd 0 div2_cml",
        "Xdriver outp outn clk_p clk_n ibias_driver vddd 0 out_driver",
        "Cclk_p clk_p 0 150f",
        "Cclk_n clk_n 0 150f",
        f"Vcontrol vctrl 0 {vctrl:.5f}",
    ]
    if not chain:
        lines += ["Cdivided_p divided_p 0 20f", "Cdivided_n divided_n 0 20f"]
    else:
        lines += [
            "Cwire_divided_p divided_p 0 6f",
            "Cwire_divided_n divided_n 0 6f",
            "Xconvert divided_p divided_n div2_clk vddd 0 cml2cmos",
            "Cwire_div2_clk div2_clk 0 4f",
            "Xdiv16 div2_clk fb vddd 0 div16_tspc",
            "Cwire_fb fb 0 20f",
            "Xpfd ref fb up upb dn dnb window_fail vddd 0 pfd",
            "Cwire_ref ref 0 10f",
            # Pump switch gates with their wires. Their edges are within 2 % of those that the pump
            # itself gives at slow, so the pump's own nodes stay out of the edge path runs.
            "Cgate_up up 0 17f",
            "Cgate_upb upb 0 17f",
            "Cgate_dn dn 0 14f",
            "Cgate_dnb dnb 0 14f",
            # The controller's flip-flop on window_fail
            "Cwindow window_fail 0 15f",
        ]
    return "\n".join(lines)


def kick_source(times):
    """Trapezoid pulses of KICK_CHARGE each, centred on times, into outp and out of outn."""
    current = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for time in times:
        start, stop = time - KICK_WIDTH / 2, time + KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{stop - KICK_EDGE:.6e} {current:.6e}", f"{stop:.6e} 0"]
    return "Ikick outn outp pwl(" + " ".join(points) + ")"


def kick_times():
    """Kick centres 8 cycles apart plus a golden-ratio share of a cycle, so that their phases spread."""
    steps = np.arange(KICKS)
    return KICK_START + (steps * KICK_CYCLES + np.mod(steps * 0.6180339887, 1)) / TARGET


def transient(lines, name, stop, vectors, start=0.0, step=STEP, options=""):
    return f"""
{lines}
* Start the symmetric core
Istart outp outn pwl(0 0 10p 1m 60p 1m 70p 0)
{options}
.tran {step:.5e} {stop:.5e} {start:.5e} {step:.5e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {vectors}
.endc
"""


def held_nodes(names, free=()):
    """Nodes of a snapshot to hold: every circuit node except those on a source, those inside the
    coil (its inductors short them to the tank at DC), and nodes inside kit primitives."""
    driven = {"time", "vdda", "vddd", "vctrl", "pd_source", "band0_source", "band1_source", "band2_source",
              "ref_source", "vbias_hi_core", "vbias_lo_core", *free}
    return [name for name in names if "#" not in name and name not in driven and not name.startswith("xcoil.")
            and not name.endswith((".1", ".dt"))]


def hold_lines(nodes):
    """A source and choke on each node, numbered in order."""
    return "\n".join(f"Vhold{k} held{k} 0 0\nLhold{k} held{k} {node} {CHOKE}" for k, node in enumerate(nodes))


def alter_lines(values):
    return "\n".join(f"alter @vhold{k}[dc] = {value:.6f}" for k, value in enumerate(values))


def snapshot(data, nodes, time):
    """Every node's voltage at time, interpolated."""
    return [float(np.interp(time, data["time"], data[node])) for node in nodes]


def noise_spectrum(corner, name):
    data = spice.table(corner.folder / "runs" / f"{name}.dat")
    return data["frequency"], data["onoise_spectrum"] ** 2


def at(frequencies, density, frequency):
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(np.maximum(density, 1e-300)))))


def oscillator_noise(corner, band, vctrl):
    """Open-loop phase noise of the oscillator at the lock point, kind output.

    An estimate: ngspice has no periodic noise analysis and its devices are silent in transient. The
    ISF comes from charge kicks in a transient, the noise from .noise at frozen bias points of the cycle."""
    vdd = corner.vdd
    times = kick_times()
    stop = times[-1] + (KICK_CYCLES + 0.5) / TARGET
    lines = oscillator(band, vctrl, vdd)

    # Run the kicked and plain transients and a one-cycle snapshot of every node
    log(f"noise: oscillator ISF, runs isf_plain and isf_kicked ({KICKS} kicks of {KICK_CHARGE * 1e15:g} fC), "
        f"and isf_snapshot")
    snapshot_stop = KICK_START + 2.5 / TARGET
    spice.run_many(corner, [
        ("isf_plain", spice.deck(corner, "Oscillator ISF, plain", transient(lines, "isf_plain", stop, "v(outp) v(outn)"))),
        ("isf_kicked", spice.deck(corner, "Oscillator ISF, kicked",
                                  transient(lines + "\n" + kick_source(times), "isf_kicked", stop, "v(outp) v(outn)"))),
        ("isf_snapshot", spice.deck(corner, "Oscillator snapshot",
                                    transient(lines, "isf_snapshot", snapshot_stop, "all", start=KICK_START))),
    ])
    plain = spice.table(corner.folder / "runs" / "isf_plain.dat")
    kicked = spice.table(corner.folder / "runs" / "isf_kicked.dat")
    plain_tank = plain["v(outp)"] - plain["v(outn)"]

    # Fit the ISF
    f0 = measure.frequency(plain["time"], plain_tank, start=KICK_START)
    amplitude = measure.amplitude(plain["time"], plain_tank, start=KICK_START)
    q_max = amplitude / ((2 * np.pi * f0) ** 2 * COIL_HENRY)
    plain_crossings = measure.crossings(plain["time"], plain_tank)
    kicked_crossings = measure.crossings(kicked["time"], kicked["v(outp)"] - kicked["v(outn)"])
    advances = isf.kick_advances(plain_crossings, kicked_crossings, times, guard=KICK_WIDTH)
    phases = isf.kick_phases(plain_crossings, times)
    samples = 2 * np.pi * f0 * advances * q_max / KICK_CHARGE
    gamma = isf.Isf.fit(phases, samples, HARMONICS)
    residual = np.std(samples - gamma(phases))
    log(f"noise: f0 {f0 / 1e9:.4f} GHz, differential amplitude {amplitude:.3f} V, q_max {q_max * 1e15:.0f} fC; "
        f"ISF rms {gamma.rms:.3f}, dc {gamma.dc:+.4f}, fit residual {residual:.3f}")

    # Freeze the cycle at PHASES points
    data = spice.table(corner.folder / "runs" / "isf_snapshot.dat")
    tank = data["outp"] - data["outn"]
    rising = measure.crossings(data["time"], tank)
    if len(rising) < 2:
        raise spice.SimulationError("isf_snapshot: less than one cycle")
    instants = rising[0] + (rising[1] - rising[0]) * np.arange(PHASES) / PHASES
    nodes = held_nodes(data, free=("outp", "outn"))

    # Hold the tank by sources and every other node by a choke, and read the differential tank current
    blocks = []
    for k, instant in enumerate(instants):
        tank_p, tank_n = snapshot(data, ["outp", "outn"], instant)
        blocks += [alter_lines(snapshot(data, nodes, instant)),
                   f"alter @vtank_p[dc] = {tank_p:.6f}", f"alter @vtank_n[dc] = {tank_n:.6f}",
                   f"noise v(sense) vnoise_input {NOISE_SWEEP}", f"setplot noise{2 * k + 1}",
                   f"wrdata osc_noise{k}.dat onoise_spectrum"]
    body = f"""
{lines}
Vtank_p outp 0 0
Vtank_n outn 0 0
* The differential current that the circuit drives into the held tank, in A as V
Hsense_p sense_p 0 vtank_p 0.5
Hsense sense sense_p vtank_n -0.5
{NOISE_INPUT}
{hold_lines(nodes)}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(blocks)}
.endc
"""
    log(f"noise: tank current at {PHASES} bias points, run osc_noise ({len(nodes)} held nodes)")
    spice.run(corner, "osc_noise", spice.deck(corner, "Oscillator noise at frozen bias points", body))

    # Combine
    white, flicker = [], []
    for k in range(PHASES):
        frequencies, density = noise_spectrum(corner, f"osc_noise{k}")
        # White at the carrier, where the coil and the coupled resistors act as in operation
        white.append(at(frequencies, density, f0))
        flicker.append(max(0.0, at(frequencies, density, FLICKER_HZ) - at(frequencies, density, WHITE_LOW_HZ)))
    white, flicker = np.array(white), np.array(flicker)
    gamma_points = gamma(2 * np.pi * np.arange(PHASES) / PHASES)
    psd = isf.phase_noise(gamma_points, white, flicker, FLICKER_HZ, q_max, OFFSETS)
    log(f"noise: tank current white {np.mean(white):.3e} A^2/Hz mean over the cycle "
        f"({white.min():.2e} to {white.max():.2e}), flicker {np.mean(flicker):.3e} A^2/Hz at {FLICKER_HZ:g} Hz")
    log(f"noise: oscillator L(1 MHz) {isf.ssb_dbc(np.interp(1e6, OFFSETS, psd)):.1f} dBc/Hz (estimate)")
    return NoiseSource("output", list(OFFSETS), list(psd)), dict(
        f0_hz=f0, q_max_c=q_max, isf_rms=gamma.rms, isf_dc=gamma.dc, isf_residual=residual,
        l_1mhz_dbc=float(isf.ssb_dbc(np.interp(1e6, OFFSETS, psd))))


def bias_noise(corner, band, vctrl):
    """Frequency noise that the varactor biases carry into the tank, as open-loop phase noise at the lock
    point, kind output. Each bias is stepped 10 mV each way for its gain, and one .noise run takes both
    outputs of the bias cell, weighted by their gains, so that their common part adds coherently."""
    vdd = corner.vdd
    steps = {"hi_low": (-BIAS_STEP_V, 0.0), "hi_high": (BIAS_STEP_V, 0.0),
             "lo_low": (0.0, -BIAS_STEP_V), "lo_high": (0.0, BIAS_STEP_V)}
    runs = [(f"bias_{label}", spice.deck(corner, f"Oscillator with a varactor bias step, {label}", transient(
        oscillator(band, vctrl, vdd, bias_steps=step), f"bias_{label}", PUSH_WINDOW[1] + 0.05e-9, "v(outp) v(outn)",
        start=PUSH_WINDOW[0] - 0.1e-9, step=PUSH_STEP))) for label, step in steps.items()]
    log(f"noise: varactor biases stepped {BIAS_STEP_V * 1e3:g} mV each way at band {band}, {vctrl:.4f} V, "
        f"runs {', '.join(name for name, _ in runs)}")
    spice.run_many(corner, runs)
    found = {}
    for name, _ in runs:
        data = spice.table(corner.folder / "runs" / f"{name}.dat")
        found[name] = measure.frequency(data["time"], data["v(outp)"] - data["v(outn)"], start=PUSH_WINDOW[0])
    gains = {side: (found[f"bias_{side}_high"] - found[f"bias_{side}_low"]) / (2 * BIAS_STEP_V) for side in ("hi", "lo")}
    log(f"noise: the tank moves {gains['hi'] / 1e6:.0f} MHz/V with vbias_hi and {gains['lo'] / 1e6:.0f} MHz/V "
        f"with vbias_lo")

    # Output noise of the gain-weighted sum, in MHz/sqrt(Hz)
    body = f"""
{oscillator(band, vctrl, vdd)}
Bsum bias_sum 0 v = {gains['hi'] / 1e6:.6e} * v(vbias_hi) + {gains['lo'] / 1e6:.6e} * v(vbias_lo)
{NOISE_INPUT}
.control
set wr_singlescale
set wr_vecnames
noise v(bias_sum) vnoise_input {NOISE_SWEEP}
setplot noise1
wrdata bias_noise.dat onoise_spectrum
.endc
"""
    log("noise: varactor bias noise, run bias_noise")
    spice.run(corner, "bias_noise", spice.deck(corner, "Varactor bias noise", body))
    frequencies, density = noise_spectrum(corner, "bias_noise")
    # A frequency noise S_f gives S_phi = S_f / f^2
    psd = np.array([at(frequencies, density * 1e12, offset) / offset ** 2 for offset in OFFSETS])
    log(f"noise: varactor bias frequency noise {np.sqrt(at(frequencies, density, 1e4)) * 1e6:.1f} Hz/sqrt(Hz) at 10 kHz "
        f"and {np.sqrt(at(frequencies, density, 1e6)) * 1e6:.1f} at 1 MHz")
    return NoiseSource("output", list(OFFSETS), list(psd)), dict(gain_hi_hz_per_v=gains["hi"], gain_lo_hz_per_v=gains["lo"])


def pump_noise(corner, vctrl, code, reset_pulse_s):
    """Pump current noise into vctrl held at the lock point with both switches on, averaged over the
    reference cycle in lock, kind pump. An estimate from .noise at that one bias point."""
    vdd = corner.vdd
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    body = f"""
Vdda vdda 0 {vdd}
Vpd pd 0 0
Xbias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias
* The other blocks' bias diodes, as fixed gate voltages
Vload_vco ibias_vco 0 0.45
Vload_div ibias_div 0 0.45
Vload_drv ibias_drv 0 0.45
Cwire_icp_ref icp_ref 0 40f
Cwire_vbias_hi vbias_hi 0 40f
Cwire_vbias_lo vbias_lo 0 40f
Xcp up upb dn dnb code0 code1 code2 code3 cp_en icp_ref vctrl vdda 0 cp
{codes}
Ven cp_en 0 {vdd}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vvctrl vctrl 0 {vctrl:.5f}
Hsense sense 0 vvctrl 1
{NOISE_INPUT}
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vnoise_input {NOISE_SWEEP}
setplot noise1
wrdata pump_noise.dat onoise_spectrum
.endc
"""
    log(f"noise: pump at code {code}, both switches on, run pump_noise")
    spice.run(corner, "pump_noise", spice.deck(corner, "Pump noise, both switches on", body))
    frequencies, density = noise_spectrum(corner, "pump_noise")

    # Gate by the reset pulse: white noise averages with the duty, slow noise with its square
    duty = reset_pulse_s * REFERENCE
    if not 0 < duty < 1:
        raise spice.SimulationError(f"reset pulse {reset_pulse_s:.3e} s is not within a reference period")
    # The on-state density is flat from 1 to 10 MHz and falls above, where the servo gives up
    white = at(frequencies, density, WHITE_LOW_HZ)
    on = np.array([at(frequencies, density, offset) for offset in OFFSETS])
    psd = duty * white + duty ** 2 * np.maximum(on - white, 0)
    log(f"noise: pump on {at(frequencies, density, 1e4):.3e} A^2/Hz at 10 kHz, {at(frequencies, density, 1e6):.3e} "
        f"at 1 MHz, {white:.3e} at {WHITE_LOW_HZ / 1e6:g} MHz; duty {duty:.3f}")
    return NoiseSource("pump", list(OFFSETS), list(psd)), dict(on_10khz=at(frequencies, density, 1e4), on_white=white,
                                                              duty=duty)


def resistor_noise(corner):
    """The loop filter's own noise at vctrl with preset 00, as a voltage source in series with its
    resistor, kind resistor. The series density is S_vctrl R / Re(Z_vctrl), where R is 1 / Re(Y_vctrl)
    at 1 GHz, far above the zero."""
    vdd = corner.vdd
    body = f"""
Vdda vdda 0 {vdd}
Xfilter vctrl 0 0 vtap_lo vtap_mid vtap_hi vdda 0 loop_filter
Vtap_lo vtap_lo 0 {0.25 * vdd}
Vtap_mid vtap_mid 0 {0.5 * vdd}
Vtap_hi vtap_hi 0 {0.75 * vdd}
Iprobe 0 vctrl dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
noise v(vctrl) iprobe {NOISE_SWEEP}
setplot noise1
wrdata filter_noise.dat onoise_spectrum
ac {NOISE_SWEEP}
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
wrdata filter_impedance.dat z_real z_imag
.endc
"""
    log("noise: loop filter, preset 00, run filter_noise")
    spice.run(corner, "filter_noise", spice.deck(corner, "Loop filter noise", body))
    frequencies, density = noise_spectrum(corner, "filter_noise")
    impedance = spice.table(corner.folder / "runs" / "filter_impedance.dat")
    z = impedance["z_real"] + 1j * impedance["z_imag"]
    high = np.argmin(np.abs(frequencies - 1e9))
    resistance = 1 / np.real(1 / z[high])
    series = density * resistance / np.real(z)
    psd = np.array([at(frequencies, series, offset) for offset in OFFSETS])
    thermal = 4 * BOLTZMANN * (corner.temp + 273.15) * resistance
    log(f"noise: filter R {resistance / 1e3:.2f} kohm, series density {psd.min():.3e} to {psd.max():.3e} V^2/Hz, "
        f"{psd.min() / thermal:.3f} to {psd.max() / thermal:.3f} of 4kTR")
    return NoiseSource("resistor", list(OFFSETS), list(psd)), dict(r_ohm=resistance, ratio_to_4ktr=float(psd.max() / thermal))


@dataclass
class Stage:
    """One stage of the edge path: its output (a node, or a differential pair), the nodes that drive
    it, which its own run holds, and where its output crosses."""
    name: str
    side: str
    output: tuple
    inputs: tuple
    time: float


def trace(data, output):
    values = data[output[0]]
    return values - data[output[1]] if len(output) == 2 else values


def crossing(data, output, after=None, before=None):
    """The first crossing of its mid level after a time, or the last before one, either way."""
    values = trace(data, output)
    if values.max() - values.min() < 0.2:
        raise spice.SimulationError(f"edge path: {','.join(output)} does not switch in the window")
    level = 0.0 if len(output) == 2 else 0.5 * (values.max() + values.min())
    found = np.sort(np.concatenate([measure.crossings(data["time"], values, level, rising)
                                    for rising in (True, False)]))
    found = found[found > after][:1] if after is not None else found[found < before][-1:]
    if not len(found):
        raise spice.SimulationError(f"edge path: {','.join(output)} has no crossing "
                                    f"{'after' if after is not None else 'before'} the stage that drives it")
    return float(found[0])


def divider_path(data, edge):
    """Stages from the tank to the fb edge at edge. Each is found back from the stage it drives, as
    its last crossing before that one."""
    # A TSPC stage's evaluate node stays inside its stage. At its own crossing it hangs on the
    # evaluate stack alone, and the frozen circuit puts its noise below 1 MHz, where an edge tens of
    # ps long never holds the node.
    stages = [Stage("tspc buffer", "fb", ("fb",), ("xdiv16.stage4_q",), edge)]
    before = edge
    for number in (4, 3, 2, 1):
        clock = f"xdiv16.stage{number - 1}_q" if number > 1 else "div2_clk"
        before = crossing(data, (f"xdiv16.stage{number}_q",), before=before)
        stages.append(Stage(f"tspc {number}", "fb", (f"xdiv16.stage{number}_q",), (clock,), before))
    for name, output, inputs in (("converter driver", ("div2_clk",), ("xconvert.inverted",)),
                                 ("converter inverter", ("xconvert.inverted",), ("xconvert.coupled",)),
                                 ("converter coupling", ("xconvert.coupled",), ("xconvert.amplified",)),
                                 ("converter pair", ("xconvert.amplified",), ("divided_p", "divided_n")),
                                 ("divide-by-2", ("divided_p", "divided_n"), ("outp", "outn"))):
        time = crossing(data, output, before=before)
        stages.append(Stage(name, "fb", output, inputs, time))
        before = time
    return stages[::-1]


# Detector and pump gates of each side, in the order the edge passes them. Both flip-flops'
# reset path (NAND, delay and the gates' reset_late inputs) stays out: it ends the up and dn pulses
# together, so its noise moves both ends alike and leaves their difference.
DETECTOR_PATH = {
    "fb": [("dn flop clkneg", "xpfd.xdnff.clkneg", ("fb",)),
           ("dn flop clkpos", "xpfd.xdnff.clkpos", ("xpfd.xdnff.clkneg",)),
           ("dn flop slave", "xpfd.xdnff.net5", ("xpfd.xdnff.clkneg", "xpfd.xdnff.clkpos")),
           ("dn flop buffer", "xpfd.xdnff.net1", ("xpfd.xdnff.net5",)),
           ("dn flop Q", "xpfd.qdn", ("xpfd.xdnff.net1",)),
           ("dn gate", "xpfd.dn_n", ("xpfd.qdn",)),
           ("dn pass gate", "xpfd.dn_q", ("xpfd.dn_n",)),
           ("dn driver", "dn", ("xpfd.dn_q",)),
           ("dnb inverter", "xpfd.dn_p", ("xpfd.dn_n",)),
           ("dnb gate", "dnb", ("xpfd.dn_p", "dn"))],
    "ref": [("up flop clkneg", "xpfd.xupff.clkneg", ("ref",)),
            ("up flop clkpos", "xpfd.xupff.clkpos", ("xpfd.xupff.clkneg",)),
            ("up flop slave", "xpfd.xupff.net5", ("xpfd.xupff.clkneg", "xpfd.xupff.clkpos")),
            ("up flop buffer", "xpfd.xupff.net1", ("xpfd.xupff.net5",)),
            ("up flop Q", "xpfd.qup", ("xpfd.xupff.net1",)),
            ("up gate", "xpfd.up_n", ("xpfd.qup",)),
            ("up inverter", "xpfd.up_p", ("xpfd.up_n",)),
            ("upb driver", "upb", ("xpfd.up_p",)),
            ("up dump gate", "up", ("xpfd.up_n", "upb"))],
}


def detector_path(data, side, edge):
    """Stages of one side from its clock edge at edge to the pump's gates. Each crosses first after
    the latest of the stages that drive it."""
    times = {DETECTOR_PATH[side][0][2][0]: edge}
    stages = []
    for name, output, inputs in DETECTOR_PATH[side]:
        time = crossing(data, (output,), after=max(times[node] for node in inputs))
        times[output] = time
        stages.append(Stage(name, side, (output,), inputs, time))
    return stages


def edge_path(data, vdd):
    """Every stage of the edge path around the one fb rising edge in the window."""
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2)
    inside = fb_edges[(fb_edges > data["time"][0] + CHAIN_WINDOW[0]) & (fb_edges < data["time"][-1] - CHAIN_WINDOW[1])]
    if not len(inside):
        raise spice.SimulationError(f"chain_snapshot: no fb rising edge with {CHAIN_WINDOW[0] * 1e9:g} ns before "
                                    f"and {CHAIN_WINDOW[1] * 1e9:g} ns after it in the run")
    edge = inside[0]
    window = (data["time"] > edge - CHAIN_WINDOW[0]) & (data["time"] < edge + CHAIN_WINDOW[1])
    data = {name: values[window] for name, values in data.items()}
    ref_edges = measure.crossings(data["time"], data["ref"], vdd / 2)
    ref_edges = ref_edges[ref_edges > edge - 0.5e-9]
    if not len(ref_edges):
        raise spice.SimulationError("chain_snapshot: no reference edge beside the fb edge")
    return data, divider_path(data, edge) + detector_path(data, "fb", edge) + detector_path(data, "ref", ref_edges[0])


@dataclass
class StageNoise:
    stage: Stage
    slew: float
    frequencies: np.ndarray
    density: np.ndarray

    def variance(self, low):
        """Timing variance in s^2 of the stage's noise from low up, over its slew."""
        return isf.band_power(self.frequencies, self.density, low, self.frequencies[-1]) / self.slew ** 2

    def baseband(self, offsets):
        """Timing noise density in s^2/Hz at the offsets."""
        return np.array([at(self.frequencies, self.density, offset) for offset in offsets]) / self.slew ** 2


def stage_noise(corner, name, lines, data, stages, options="", sweep=NOISE_SWEEP):
    """Each stage's own output noise: .noise with every node frozen at the instant that the stage
    crosses and its inputs held for AC, so noise from upstream is not counted again."""
    nodes = held_nodes(data)
    index = {node: k for k, node in enumerate(nodes)}
    blocks, results = [], []
    for k, stage in enumerate(stages):
        missing = [node for node in stage.output + stage.inputs if node not in data]
        unheld = [node for node in stage.inputs if node not in index]
        if missing or unheld:
            raise spice.SimulationError(f"{name}: stage {stage.name} names {', '.join(missing + unheld)}, which "
                                        f"the snapshot does not hold")
        output = f"v({', '.join(stage.output)})"
        held = [index[node] for node in stage.inputs]
        blocks += [alter_lines(snapshot(data, nodes, stage.time)),
                   *(f"alter lhold{j} = {SHORT}" for j in held),
                   f"noise {output} vnoise_input {sweep}", f"setplot noise{2 * k + 1}",
                   f"wrdata {name}{k}.dat onoise_spectrum",
                   *(f"alter lhold{j} = {CHOKE}" for j in held)]
    body = f"""
{lines}
{hold_lines(nodes)}
{NOISE_INPUT}
{options}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(blocks)}
.endc
"""
    spice.run(corner, name, spice.deck(corner, "Edge path noise, stage by stage", body))
    for k, stage in enumerate(stages):
        values = trace(data, stage.output)
        slew = abs(float(np.interp(stage.time, data["time"], np.gradient(values, data["time"]))))
        if not np.isfinite(slew) or slew < MIN_SLEW:
            raise spice.SimulationError(f"{name}: stage {stage.name} has no slew at its crossing")
        frequencies, density = noise_spectrum(corner, f"{name}{k}")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise spice.SimulationError(f"{name}{k}: stage {stage.name} has a density that is not finite")
        results.append(StageNoise(stage, slew, frequencies, density))
    return results


def stage_table(results, low):
    """Rows (stage, node, slew V/s, jitter s rms) and the sum in quadrature of each side and of all."""
    rows = [(result.stage.name, ",".join(result.stage.output), result.slew, float(np.sqrt(result.variance(low))))
            for result in results]
    sides = {}
    for result, row in zip(results, rows):
        sides[result.stage.side] = sides.get(result.stage.side, 0.0) + row[3] ** 2
    total = float(np.sqrt(sum(sides.values())))
    return rows, {side: float(np.sqrt(variance)) for side, variance in sides.items()}, total


def log_table(rows, sides, total, run):
    log(f"noise: edge path stage by stage, each with its inputs held (run {run})")
    log(f"noise:   {'stage':<20} {'node':<24} {'slew V/ns':>9} {'jitter fs':>9}")
    for name, node, slew, jitter in rows:
        log(f"noise:   {name:<20} {node:<24} {slew / 1e9:9.2f} {jitter * 1e15:9.1f}")
    for side, jitter in sides.items():
        log(f"noise:   {side + ' side':<20} {'':<24} {'':>9} {jitter * 1e15:9.1f}")
    log(f"noise:   {'sum':<20} {'':<24} {'':>9} {total * 1e15:9.1f}")


def divider_noise(corner, band, vctrl):
    """Phase noise that the divider chain, the PFD and the pump's switch gates add to each edge, in
    reference-rate radians at the PFD input, kind input. An estimate: each stage's own noise is taken
    by .noise at its output with the circuit frozen at the instant that output crosses and the
    stage's inputs held, and divided by its slew there. The stages add in quadrature, and the dump
    gates count in full beside the main switch gates, which overstates their share of the charge."""
    vdd = corner.vdd
    # ref copies fb through 200 ohm, so that both sides switch within a few ps of each other as in lock
    lines = oscillator(band, vctrl, vdd, chain=True) + "\nEref ref_source 0 fb 0 1\nRref ref_source ref 200"
    # Tie every node to ground through 1 Tohm, since the TSPC holds floating nodes at the operating point
    options = ".options rshunt=1e12"

    # Save one fb period once the chain runs, with the lead-in before its edge
    start = CHAIN_START
    stop = start + CHAIN_WINDOW[0] + 1 / REFERENCE + CHAIN_WINDOW[1]
    log(f"noise: edge path from the tank to the pump's gates, run chain_snapshot "
        f"({start * 1e9:g} to {stop * 1e9:g} ns)")
    # Start the detector's flip-flops clear, as the model bench's chain run does, so that the
    # operating point does not have to settle their state
    clear = ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0"
    spice.run(corner, "chain_snapshot", spice.deck(corner, "Edge path snapshot", transient(
        lines + "\n" + clear, "chain_snapshot", stop, "all", start=start, step=CHAIN_STEP, options=options)))
    data, stages = edge_path(spice.table(corner.folder / "runs" / "chain_snapshot.dat"), vdd)
    times = {stage.name: stage.time for stage in stages}
    log(f"noise: fb edge at {times['tspc buffer'] * 1e9:.3f} ns, up side "
        f"{(times['up flop clkneg'] - times['dn flop clkneg']) * 1e12:+.1f} ps from the dn side at the flip-flops' "
        f"clkneg; {len(stages)} stages, run chain_noise")

    # Each stage's own noise, and the sum
    results = stage_noise(corner, "chain_noise", lines, data, stages, options)
    rows, sides, total = stage_table(results, REFERENCE / 2)
    log_table(rows, sides, total, "chain_noise")
    offsets = OFFSETS[OFFSETS <= REFERENCE / 2]
    baseband = sum(result.baseband(offsets) for result in results)
    psd = isf.edge_phase_noise(offsets, baseband, total ** 2, REFERENCE)
    log(f"noise: divider and PFD jitter {total * 1e15:.1f} fs rms a reference edge, input phase noise "
        f"{psd[-1]:.3e} rad^2/Hz at {offsets[-1] / 1e6:g} MHz")
    return NoiseSource("input", list(offsets), list(psd)), dict(jitter_s=total, stages=rows, sides=sides)


def jitter_limit(path=LIMITS):
    """The jitter row's limit in seconds."""
    try:
        rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "jitter"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    if len(rows) != 1 or rows[0].get("unit") != "ps" or not isinstance(rows[0].get("max"), (int, float)):
        raise spice.SimulationError(f"{path}: no single jitter row with a max in ps")
    return rows[0]["max"] * 1e-12


def pushing(low, high, step_v, start):
    """Supply pushing in Hz/V from two tank traces, (time, voltage) with vdda step_v below and above."""
    if step_v <= 0:
        raise spice.SimulationError(f"supply step {step_v} V is not positive")
    frequencies = [measure.frequency(time, tank, start=start) for time, tank in (low, high)]
    return (frequencies[1] - frequencies[0]) / (2 * step_v), frequencies


def supply_pushing(corner, band, vctrl):
    """The oscillator's supply pushing in Hz/V at the lock point, with vdda moved on the core, coil
    and bias cell as the oscillator's own runs supply them."""
    vdd = corner.vdd
    runs = [(name, spice.deck(corner, f"Oscillator with vdda {shift * 1e3:+.0f} mV", transient(
        oscillator(band, vctrl, vdd, vdda=vdd + shift), name, PUSH_WINDOW[1] + 0.05e-9, "v(outp) v(outn)",
        start=PUSH_WINDOW[0] - 0.1e-9, step=PUSH_STEP)))
        for name, shift in (("push_low", -PUSH_V), ("push_high", PUSH_V))]
    log(f"noise: vdda moved {PUSH_V * 1e3:g} mV each way at band {band}, {vctrl:.4f} V, runs push_low and push_high")
    spice.run_many(corner, runs)
    traces = []
    for name, _ in runs:
        data = spice.table(corner.folder / "runs" / f"{name}.dat")
        traces.append((data["time"], data["v(outp)"] - data["v(outn)"]))
    gain, (low, high) = pushing(*traces, PUSH_V, PUSH_WINDOW[0])
    log(f"noise: tank at {low / 1e9:.4f} GHz and {high / 1e9:.4f} GHz over {PUSH_WINDOW[0] * 1e9:g} to "
        f"{PUSH_WINDOW[1] * 1e9:g} ns, pushing {gain / 1e6:.0f} MHz/V (runs push_low and push_high)")
    return gain


def supply(corner, parameters, band, vctrl, code, kvco):
    """The oscillator's supply pushing, and the white vdda noise density above the loop bandwidth for
    which the jitter row still holds with every source in parameters.noise."""
    if not parameters.noise:
        raise spice.SimulationError("the parameters hold no measured noise source, so no vdda density can be set")
    gain = supply_pushing(corner, band, vctrl)
    spice.report("supply_pushing_mhz_per_v", gain / 1e6)

    offsets = model_noise.offsets()
    spectra = model_noise.spectra(parameters, code, kvco, offsets)
    limit_s = jitter_limit()
    density = model_noise.vdda_limit(parameters, code, kvco, gain, spectra, offsets, limit_s)
    log(f"noise: the other sources give {model_noise.jitter_s(spectra, offsets) * 1e12:.3f} ps, so white vdda noise "
        f"up to {density * 1e9:.1f} nV/sqrt(Hz) keeps the jitter at {limit_s * 1e12:g} ps (fintank.model.noise)")
    spice.report("vdda_noise_limit_nv", density * 1e9)
    return gain, density


def sources(corner, band, vctrl, code, reset_pulse_s):
    """Every noise source of the loop at the lock point, as {name: NoiseSource}, with their figures."""
    # Run the divider chain's serial runs beside the others, which wait on each other too
    with ThreadPoolExecutor(1) as background:
        dividers = background.submit(divider_noise, corner, band, vctrl)
        found = {
            "oscillator": oscillator_noise(corner, band, vctrl),
            "pump": pump_noise(corner, vctrl, code, reset_pulse_s),
            "resistor": resistor_noise(corner),
            "bias": bias_noise(corner, band, vctrl),
            "dividers": dividers.result(),
        }
    return {name: source for name, (source, _) in found.items()}, {name: figures for name, (_, figures) in found.items()}
