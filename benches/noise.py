"""Noise sources of the loop"""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from typing import NamedTuple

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
# An edge stage's noise current counts up to half the reference alone
CURRENT_SWEEP = "dec 10 1e3 2e8"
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
# period after the snapshot's lead-in, at 100 steps a tank cycle. At 50 the step check at fast read
# the dn gate's 14 fs shift as +3.4 fs, and at 100 as -13.8 fs.
CHAIN_START = 6e-9
CHAIN_STEP = 1 / (100 * TARGET)
# The snapshot starts 1.2 ns before the fb edge, to take in the converter's input edge at slow, and
# ends once the pump's switch gates have moved
CHAIN_WINDOW = (1.2e-9, 1.0e-9)

# Timing sensitivity of each edge stage: 0.5 uA into its output, each way, from the start of the
# stage's own edge, where its output slews at a tenth of its rate at the crossing. Before that the
# node rests on its driver or floats, and its noise there is not the noise of the snapshot.
STEP_CURRENT = 0.5e-6
EDGE_START = 0.1
# The step ramps over 10 ps centred on the edge start, from B sources, so that the time steps resolve
# it without a breakpoint. A breakpoint restarts the integration, and the bias cell's start-up HBT
# stopped a whole-chain run at slow on one.
STEP_RISE = 10e-12
# Each restart takes the chain snapshot's node voltages 60 ps ahead of the step and ends 30 ps after
# the crossing
RESTART_LEAD = 60e-12
RESTART_TAIL = 30e-12
RESTART_STEP = CHAIN_STEP
# The restarts leave out the coil, whose currents are not node voltages that .ic could set, and the
# core, driver and bias cell, whose op takes most of a restart's time. The tank and the divider's bias
# follow the snapshot instead.
RESTART_DRIVEN = ("outp", "outn", "ibias_divider")
RESTART_CELLS = ("xdivider.", "xconvert.", "xdiv16.", "xpfd.")
# ref copies fb through 200 ohm, so that both sides switch within a few ps of each other as in lock
REFERENCE_COPY = "Eref ref_source 0 fb 0 1\nRref ref_source ref 200"
# A restart whose plain edge would land further than this from the snapshot's did not take up its state
RESTART_OFFSET = 1e-12
# The stage table's low-offset band, from the jitter row's lower end to half the reference
LOW_OFFSET = 1e4
# One whole-chain run checks the restarts, with a step of each sign at two stages
STEP_CHECK = (("tspc 3", 1), ("dn gate", -1))
STEP_CHECK_TOLERANCE = 0.2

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
        lines += edge_chain()
    return "\n".join(lines)


def edge_chain():
    """The converter, TSPC divider and PFD after the divide-by-2, with the pump's switch gates."""
    return [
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


def restart_chain(vdd):
    """The divide-by-2 and the edge chain after it alone, for restarts that replay the tank and the
    divider's bias from a snapshot (RESTART_DRIVEN)."""
    return "\n".join([f"Vddd vddd 0 {vdd}", "Xdivider outp outn divided_p divided_n ibias_divider vddd 0 div2_cml",
                      *edge_chain(), REFERENCE_COPY])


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


def pump_deck(vdd, vctrl, code, reference):
    """The pump with both switches on into vctrl held at the lock point, its icp_ref from reference."""
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    return f"""
Vdda vdda 0 {vdd}
{reference}
Cwire_icp_ref icp_ref 0 40f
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
"""


def gated(frequencies, density, duty):
    """The on-state density averaged over the reference cycle: white noise with the duty, slow noise
    with its square. The on-state density is flat from 1 to 10 MHz and falls above, where the servo
    gives up."""
    white = at(frequencies, density, WHITE_LOW_HZ)
    on = np.array([at(frequencies, density, offset) for offset in OFFSETS])
    return duty * white + duty ** 2 * np.maximum(on - white, 0), white


def pump_noise(corner, vctrl, code, reset_pulse_s):
    """Pump current noise into vctrl held at the lock point with both switches on, averaged over the
    reference cycle in lock, kind pump. An estimate from .noise at that one bias point. A second run
    feeds icp_ref from a noiseless source of the same current, which leaves the pump's own noise."""
    vdd = corner.vdd
    duty = reset_pulse_s * REFERENCE
    if not 0 < duty < 1:
        raise spice.SimulationError(f"reset pulse {reset_pulse_s:.3e} s is not within a reference period")

    # Pump fed by the bias cell
    cell = """Vpd pd 0 0
Xbias pd ibias_vco ibias_div icp_out ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias
Vreference icp_out icp_ref 0
* The other blocks' bias diodes, as fixed gate voltages
Vload_vco ibias_vco 0 0.45
Vload_div ibias_div 0 0.45
Vload_drv ibias_drv 0 0.45
Cwire_vbias_hi vbias_hi 0 40f
Cwire_vbias_lo vbias_lo 0 40f"""
    body = pump_deck(vdd, vctrl, code, cell) + """.control
set wr_singlescale
set wr_vecnames
op
let icp_ref_a = i(vreference)
print icp_ref_a
noise v(sense) vnoise_input {sweep}
setplot noise1
wrdata pump_noise.dat onoise_spectrum
.endc
""".format(sweep=NOISE_SWEEP)
    log(f"noise: pump at code {code}, both switches on, run pump_noise")
    output = spice.run(corner, "pump_noise", spice.deck(corner, "Pump noise, both switches on", body))
    current = spice.measures(output, ["icp_ref_a"])["icp_ref_a"]
    if not 1e-6 < current < 1e-3:
        raise spice.SimulationError(f"pump_noise: icp_ref of {current:.3e} A is not plausible")
    frequencies, density = noise_spectrum(corner, "pump_noise")
    psd, white = gated(frequencies, density, duty)

    # Pump fed by a noiseless reference
    body = pump_deck(vdd, vctrl, code, f"Ireference vdda icp_ref dc {current:.6e}") + f""".control
set wr_singlescale
set wr_vecnames
noise v(sense) vnoise_input {NOISE_SWEEP}
setplot noise1
wrdata pump_own_noise.dat onoise_spectrum
.endc
"""
    log(f"noise: the same pump with icp_ref from a noiseless {current * 1e6:.2f} uA source, run pump_own_noise")
    spice.run(corner, "pump_own_noise", spice.deck(corner, "Pump noise without its reference's", body))
    own_frequencies, own_density = noise_spectrum(corner, "pump_own_noise")
    own, _ = gated(own_frequencies, own_density, duty)
    log(f"noise: pump on {at(frequencies, density, 1e4):.3e} A^2/Hz at 10 kHz, {at(frequencies, density, 1e6):.3e} "
        f"at 1 MHz, {white:.3e} at {WHITE_LOW_HZ / 1e6:g} MHz; without its reference's noise "
        f"{at(own_frequencies, own_density, 1e4):.3e} at 10 kHz and {at(own_frequencies, own_density, 1e6):.3e} at "
        f"1 MHz; duty {duty:.3f}")
    return NoiseSource("pump", list(OFFSETS), list(psd)), dict(on_10khz=at(frequencies, density, 1e4), on_white=white,
                                                              duty=duty, own_source=NoiseSource("pump", list(OFFSETS), list(own)))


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


def level(data, output):
    """Where an output's crossings are read: zero for a pair, mid-swing for a node."""
    values = trace(data, output)
    if values.max() - values.min() < 0.2:
        raise spice.SimulationError(f"edge path: {','.join(output)} does not switch in the window")
    return 0.0 if len(output) == 2 else 0.5 * (values.max() + values.min())


def shares(output):
    """Share of a step current on each node of an output. A pair takes it into one side and out of the
    other, so its current is half the difference of the two."""
    return (1.0,) if len(output) == 1 else (1.0, -1.0)


def crossing(data, output, after=None, before=None):
    """The first crossing of its mid level after a time, or the last before one, either way."""
    values = trace(data, output)
    mark = level(data, output)
    found = np.sort(np.concatenate([measure.crossings(data["time"], values, mark, rising)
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
# together, so its noise moves both ends alike and leaves their difference. Each input first passes
# its two clock inverters. Each flip-flop is one stage from its clock to Q, since its precharged
# node, like a TSPC stage's, stays inside it. Its armed node is held with the clock: it floats on its
# capacitance from the clock's rise, and is charged again every cycle, so a frozen circuit would give
# it the low-offset noise of a node that is never reset.
DETECTOR_PATH = {
    "fb": [("fb input inverter", "xpfd.fb_i", ("fb",)),
           ("fb clock inverter", "xpfd.fb_c", ("xpfd.fb_i",)),
           ("dn flop", "xpfd.qdn", ("xpfd.fb_c", "xpfd.dn_armed")),
           ("dn gate", "xpfd.dn_n", ("xpfd.qdn",)),
           ("dn pass gate", "xpfd.dn_q", ("xpfd.dn_n",)),
           ("dn driver", "dn", ("xpfd.dn_q",)),
           ("dnb inverter", "xpfd.dn_p", ("xpfd.dn_n",)),
           ("dnb gate", "dnb", ("xpfd.dn_p", "dn"))],
    "ref": [("ref input inverter", "xpfd.ref_i", ("ref",)),
            ("ref clock inverter", "xpfd.ref_c", ("xpfd.ref_i",)),
            ("up flop", "xpfd.qup", ("xpfd.ref_c", "xpfd.up_armed")),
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
        time = crossing(data, (output,), after=max(times[node] for node in inputs if node in times))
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


def edge_start(data, stage):
    """The start of a stage's own edge: the last instant before its crossing at which its output
    slews at less than EDGE_START of its rate at the crossing."""
    time = data["time"]
    slope = np.gradient(trace(data, stage.output), time)
    rate = abs(float(np.interp(stage.time, time, slope)))
    slow = np.flatnonzero((np.abs(slope) < EDGE_START * rate) & (time < stage.time))
    if not rate > 0 or not len(slow):
        raise spice.SimulationError(f"edge path: stage {stage.name} has no start of its edge in the window")
    return float(time[slow[-1]])


@dataclass
class Sensitivity:
    """A stage's crossing in two restarts, one with the step current into its output and one with it
    drawn out, each as a shift from the snapshot's crossing."""
    stage: Stage
    start: float
    plus: float
    minus: float

    @property
    def value(self):
        """Timing sensitivity in s/A."""
        return (self.plus - self.minus) / (2 * STEP_CURRENT)

    @property
    def offset(self):
        """Where the restarts' edge lies without the step, against the snapshot's."""
        return 0.5 * (self.plus + self.minus)


def step_lines(name, output, start, scale):
    """B sources that step scale times STEP_CURRENT into an output at start, into each node by its share.
    A B source's pwl goes on with its last slope beyond its last point, so the step ends on a flat
    segment to 1 s."""
    shape = f"pwl(time, 0, 0, {start - STEP_RISE / 2:.9e}, 0, {start + STEP_RISE / 2:.9e}, 1, 1, 1)"
    return [f"{name}{k} 0 {node} i = {scale} * {share * STEP_CURRENT:.4e} * {shape}"
            for k, (node, share) in enumerate(zip(output, shares(output)))]


def nearest_crossing(time, values, mark, rising, expected, what):
    """The crossing of mark in one direction that lies nearest to where it was expected."""
    found = measure.crossings(time, values, mark, rising)
    found = found[np.abs(found - expected) < RESTART_TAIL]
    if not len(found):
        raise spice.SimulationError(f"edge path: {what} does not cross within {RESTART_TAIL * 1e12:g} ps of its "
                                    f"snapshot's crossing")
    return float(found[np.argmin(np.abs(found - expected))])


def run_trace(run, output):
    """An output in a run that saved it as v(node)."""
    missing = [node for node in output if f"v({node})" not in run]
    if missing:
        raise spice.SimulationError(f"edge path: a run holds no v({', '.join(missing)})")
    return trace({node: run[f"v({node})"] for node in output}, output)


def snapshot_crossing(data, output, time):
    """An output's crossing in the snapshot at its level near time, with the level and direction."""
    mark = level(data, output)
    rising = bool(np.interp(time, data["time"], np.gradient(trace(data, output), data["time"])) > 0)
    return nearest_crossing(data["time"], trace(data, output), mark, rising, time, ",".join(output)), mark, rising


def restart_nodes(data):
    """The snapshot's nodes that restart_chain holds: its cells' own and its top-level nets."""
    nets = {"divided_p", "divided_n", "div2_clk", "fb", "ref", "up", "upb", "dn", "dnb", "window_fail"}
    return [node for node in held_nodes(data, free=RESTART_DRIVEN) if node in nets or node.startswith(RESTART_CELLS)]


def replay(name, node, times, values):
    """A B source that gives node the values at times. Its pwl sets no breakpoints, where a V source
    would set one at every point and cut the time step after each to a tenth of their spacing."""
    pairs = [f"{time:.9e}, {value:.6f}" for time, value in zip(times, values)]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return f"{name} {node} 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def stage_sensitivity(corner, name, lines, data, stages, driven=(), options="", nodes=None, step=RESTART_STEP):
    """Each stage's timing sensitivity to a current into its output, from two short transients
    restarted from the snapshot with .ic at nodes (by default every node but the driven ones), each
    with the step current of one sign from the start of the stage's edge. The driven nodes follow the
    snapshot through sources, so lines must leave them free. Every other node moves as in the chain,
    so the restart sees the same load, inputs and kickback as the snapshot did."""
    nodes = held_nodes(data, free=driven) if nodes is None else nodes
    jobs, restarts = [], []
    for k, stage in enumerate(stages):
        missing = [node for node in (*stage.output, *driven) if node not in data]
        if missing:
            raise spice.SimulationError(f"{name}: stage {stage.name} names {', '.join(missing)}, which the "
                                        f"snapshot does not hold")
        start = edge_start(data, stage)
        restart = start - RESTART_LEAD
        stop = stage.time + RESTART_TAIL
        if restart < data["time"][0] or stop > data["time"][-1]:
            raise spice.SimulationError(f"{name}: stage {stage.name} needs the snapshot from "
                                        f"{restart * 1e9:.4f} to {stop * 1e9:.4f} ns")

        # Replay the driven nodes, and take every other node's voltage at the restart
        inside = (data["time"] > restart) & (data["time"] <= stop + CHAIN_STEP)
        times = np.concatenate([[restart], data["time"][inside]])
        replays = [replay(f"Breplay{j}", node, times - restart, np.interp(times, data["time"], data[node]))
                   for j, node in enumerate(driven)]
        initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in zip(nodes, snapshot(data, nodes, restart)))

        # Step the output each way
        vectors = " ".join(f"v({node})" for node in stage.output)
        body = f"""
{lines}
{chr(10).join(replays)}
Vstep_sign step_sign 0 1
{chr(10).join(step_lines("Bstep", stage.output, RESTART_LEAD, "v(step_sign)"))}
{initial}
{options}
.control
set wr_singlescale
set wr_vecnames
tran {step:.5e} {stop - restart:.9e} 0 {step:.5e}
wrdata {name}{k}_plus.dat {vectors}
alter vstep_sign dc = -1
tran {step:.5e} {stop - restart:.9e} 0 {step:.5e}
wrdata {name}{k}_minus.dat {vectors}
.endc
"""
        jobs.append((f"{name}{k}", spice.deck(corner, f"Edge path restart at stage {stage.name}", body)))
        restarts.append((start, restart))
    spice.run_many(corner, jobs)

    # Read each crossing against the snapshot's at the same level
    found = []
    for k, (stage, (start, restart)) in enumerate(zip(stages, restarts)):
        crossed, mark, rising = snapshot_crossing(data, stage.output, stage.time)
        expected = crossed - restart
        shifts = []
        for sign in ("plus", "minus"):
            run = spice.table(corner.folder / "runs" / f"{name}{k}_{sign}.dat")
            shifts.append(nearest_crossing(run["time"], run_trace(run, stage.output), mark, rising, expected,
                                           f"stage {stage.name} in run {name}{k}") - expected)
        sensitivity = Sensitivity(stage, start, *shifts)
        if abs(sensitivity.offset) > RESTART_OFFSET:
            raise spice.SimulationError(f"{name}{k}: stage {stage.name} restarts {sensitivity.offset * 1e12:+.2f} ps "
                                        f"from the snapshot's crossing, beyond {RESTART_OFFSET * 1e12:g} ps")
        found.append(sensitivity)
    return found


@dataclass
class StageNoise:
    """A stage's noise at its crossing: the voltage at its free output (V^2/Hz), the current into its
    held output (A^2/Hz), its slew there and its timing sensitivity (s/A)."""
    stage: Stage
    slew: float
    frequencies: np.ndarray
    density: np.ndarray
    current_frequencies: np.ndarray
    current: np.ndarray
    sensitivity: float = None

    def variance(self, low, high=None):
        """Timing variance in s^2 of the output voltage over the slew, from low up."""
        high = self.frequencies[-1] if high is None else high
        return isf.band_power(self.frequencies, self.density, low, high) / self.slew ** 2

    def current_variance(self, low, high):
        """Timing variance in s^2 of the noise current through the timing sensitivity."""
        return isf.band_power(self.current_frequencies, self.current, low, high) * self.timing() ** 2

    def timing(self):
        if self.sensitivity is None or not np.isfinite(self.sensitivity):
            raise spice.SimulationError(f"edge path: stage {self.stage.name} has no timing sensitivity")
        return self.sensitivity

    def voltage_baseband(self, offsets):
        """Timing noise density in s^2/Hz at the offsets, as the output voltage over the slew."""
        return np.array([at(self.frequencies, self.density, offset) for offset in offsets]) / self.slew ** 2

    def baseband(self, offsets):
        """Timing noise density in s^2/Hz at the offsets, as S_i (dt/dI)^2."""
        return np.array([at(self.current_frequencies, self.current, offset) for offset in offsets]) * self.timing() ** 2


def sense_lines(k, held):
    """CCVSs that give stage k's output current, by each node's share, as the voltage at sense{k}."""
    lines, below = [], "0"
    weights = [share / len(held) for share in shares(held)]
    for m, (index, weight) in enumerate(zip(held, weights)):
        node = f"sense{k}" if m == len(held) - 1 else f"sense{k}_{m}"
        lines.append(f"Hsense{k}_{m} {node} {below} vhold{index} {weight}")
        below = node
    return lines


def stage_noise(corner, name, lines, data, stages, options="", sweep=NOISE_SWEEP, current_sweep=CURRENT_SWEEP):
    """Each stage's own noise, by .noise with every node frozen at the instant that the stage crosses
    and its inputs held for AC, so noise from upstream is not counted again: the voltage at its
    output, and the current into its output once that is held too."""
    nodes = held_nodes(data)
    index = {node: k for k, node in enumerate(nodes)}
    blocks, senses = [], []
    for k, stage in enumerate(stages):
        missing = [node for node in stage.output + stage.inputs if node not in data]
        unheld = [node for node in stage.output + stage.inputs if node in data and node not in index]
        if missing or unheld:
            raise spice.SimulationError(f"{name}: stage {stage.name} names {', '.join(missing + unheld)}, which "
                                        f"the snapshot does not hold")
        inputs = [index[node] for node in stage.inputs]
        outputs = [index[node] for node in stage.output]
        senses += sense_lines(k, outputs)
        blocks += [alter_lines(snapshot(data, nodes, stage.time)),
                   *(f"alter lhold{j} = {SHORT}" for j in inputs),
                   f"noise v({', '.join(stage.output)}) vnoise_input {sweep}", f"setplot noise{4 * k + 1}",
                   f"wrdata {name}{k}.dat onoise_spectrum",
                   *(f"alter lhold{j} = {SHORT}" for j in outputs),
                   f"noise v(sense{k}) vnoise_input {current_sweep}", f"setplot noise{4 * k + 3}",
                   f"wrdata {name}{k}_current.dat onoise_spectrum",
                   *(f"alter lhold{j} = {CHOKE}" for j in inputs + outputs)]
    body = f"""
{lines}
{hold_lines(nodes)}
* Each stage's output current, in A as V
{chr(10).join(senses)}
{NOISE_INPUT}
{options}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(blocks)}
.endc
"""
    spice.run(corner, name, spice.deck(corner, "Edge path noise, stage by stage", body))
    results = []
    for k, stage in enumerate(stages):
        values = trace(data, stage.output)
        slew = abs(float(np.interp(stage.time, data["time"], np.gradient(values, data["time"]))))
        if not np.isfinite(slew) or slew < MIN_SLEW:
            raise spice.SimulationError(f"{name}: stage {stage.name} has no slew at its crossing")
        frequencies, density = noise_spectrum(corner, f"{name}{k}")
        current_frequencies, current = noise_spectrum(corner, f"{name}{k}_current")
        for label, spectrum in (("voltage", density), ("current", current)):
            if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
                raise spice.SimulationError(f"{name}{k}: stage {stage.name} has a {label} density that is not finite")
        results.append(StageNoise(stage, slew, frequencies, density, current_frequencies, current))
    return results


class Jitter(NamedTuple):
    """Jitter in s rms: white above half the reference, and the low-offset part by the node voltage
    over the slew and by the noise current through the timing sensitivity."""
    white: float
    voltage: float
    current: float


def stage_table(results, low, band=(LOW_OFFSET, REFERENCE / 2)):
    """Rows (stage, node, slew V/s, sensitivity s/A, Jitter), and the sum in quadrature of each side
    and of all. The white part counts from low up, the low-offset parts over band."""
    rows = []
    for result in results:
        figures = Jitter(np.sqrt(result.variance(low)), np.sqrt(result.variance(*band)),
                         np.sqrt(result.current_variance(*band)))
        rows.append((result.stage.name, ",".join(result.stage.output), result.slew, result.timing(),
                     Jitter(*map(float, figures))))
    sides = {}
    for result, row in zip(results, rows):
        sides.setdefault(result.stage.side, []).append(row[4])

    def quadrature(figures):
        return Jitter(*(float(np.sqrt(sum(figure[k] ** 2 for figure in figures))) for k in range(3)))

    return rows, {side: quadrature(figures) for side, figures in sides.items()}, quadrature([row[4] for row in rows])


def log_table(rows, sides, total, runs):
    log(f"noise: edge path stage by stage, each with its inputs held (runs {runs}); white from "
        f"{REFERENCE / 2e6:g} MHz up, low-offset part from {LOW_OFFSET / 1e3:g} kHz to {REFERENCE / 2e6:g} MHz as "
        f"the node voltage over its slew (old) and as S_i (dt/dI)^2 (new)")
    log(f"noise:   {'stage':<20} {'node':<24} {'slew V/ns':>9} {'dt/dI fs/uA':>11} {'white fs':>8} "
        f"{'old fs':>8} {'new fs':>8}")
    for name, node, slew, sensitivity, jitter in rows:
        log(f"noise:   {name:<20} {node:<24} {slew / 1e9:9.2f} {sensitivity * 1e9:11.1f} {jitter.white * 1e15:8.1f} "
            f"{jitter.voltage * 1e15:8.1f} {jitter.current * 1e15:8.1f}")
    for side, jitter in list(sides.items()) + [("sum", total)]:
        label = side if side == "sum" else side + " side"
        log(f"noise:   {label:<20} {'':<24} {'':>9} {'':>11} {jitter.white * 1e15:8.1f} {jitter.voltage * 1e15:8.1f} "
            f"{jitter.current * 1e15:8.1f}")


def step_run(corner, lines, data, stages, options=""):
    """One whole-chain run with a step from the start of each STEP_CHECK stage's edge, of its sign.
    Returns {stage name: (sign, shift in s)}, each shift the crossing's against the snapshot, which lines
    and options made, less the mean shift of the stage's inputs. The later stage's inputs carry the
    earlier one's step, and the rest of the chain is time-invariant, so that leaves its own shift."""
    named = {stage.name: stage for stage in stages}
    missing = [name for name, _ in STEP_CHECK if name not in named]
    if missing:
        raise spice.SimulationError(f"step check: the edge path has no stage {', '.join(missing)}")
    checked = [(named[name], sign) for name, sign in STEP_CHECK]
    steps = [line for k, (stage, sign) in enumerate(checked)
             for line in step_lines(f"Bcheck{k}_", stage.output, edge_start(data, stage), sign)]
    nodes = dict.fromkeys(node for stage, _ in checked for node in (*stage.output, *stage.inputs))
    stop = max(stage.time for stage, _ in checked) + RESTART_TAIL
    spice.run(corner, "step_check", spice.deck(corner, "Edge path with current steps", transient(
        lines + "\n" + "\n".join(steps), "step_check", stop, " ".join(f"v({node})" for node in nodes),
        start=CHAIN_START, step=CHAIN_STEP, options=options)))
    run = spice.table(corner.folder / "runs" / "step_check.dat")

    def shift(output, time):
        crossed, mark, rising = snapshot_crossing(data, output, time)
        return nearest_crossing(run["time"], run_trace(run, output), mark, rising, crossed,
                                f"{','.join(output)} in run step_check") - crossed

    shifts = {}
    for stage, sign in checked:
        upstream = [shift((node,), crossing(data, (node,), before=stage.time)) for node in stage.inputs]
        shifts[stage.name] = (sign, shift(stage.output, stage.time) - float(np.mean(upstream)))
    return shifts


def step_check(shifts, sensitivities, tolerance=STEP_CHECK_TOLERANCE):
    """Rows (stage, sign, predicted s, measured s) of the whole-chain steps against the shifts that the
    restarts' sensitivities predict. A shift off by more than tolerance of the prediction raises."""
    found = {sensitivity.stage.name: sensitivity for sensitivity in sensitivities}
    rows, wrong = [], []
    for name, (sign, measured) in shifts.items():
        if name not in found or not np.isfinite(measured):
            raise spice.SimulationError(f"step check: no sensitivity or no measured shift for stage {name}")
        predicted = found[name].value * sign * STEP_CURRENT
        rows.append((name, sign, predicted, measured))
        if not abs(measured - predicted) <= tolerance * abs(predicted):
            wrong.append(f"{name} moved {measured * 1e15:+.1f} fs for {predicted * 1e15:+.1f} fs")
    if not rows or wrong:
        raise spice.SimulationError("step check: " + ("; ".join(wrong) if wrong else "no stage checked") +
                                    f", beyond {tolerance * 100:g} % of the prediction")
    return rows


def divider_noise(corner, band, vctrl):
    """Phase noise that the divider chain, the PFD and the pump's switch gates add to each edge, in
    reference-rate radians at the PFD input, kind input. An estimate from a frozen snapshot of the
    chain at the instant that each stage's output crosses, with the stage's inputs held. The white
    part is the noise voltage at the free output above half the reference, divided by the slew. The
    low-offset part is the noise current into the held output times the stage's timing sensitivity,
    which comes from a current step each way in short transients restarted from the snapshot. The
    stages add in quadrature, and the dump gates count in full beside the main switch gates, which
    overstates their share of the charge."""
    vdd = corner.vdd
    lines = oscillator(band, vctrl, vdd, chain=True) + "\n" + REFERENCE_COPY
    options = spice.TSPC_TIES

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
        f"{(times['up flop'] - times['dn flop']) * 1e12:+.1f} ps from the dn side at the flip-flops' "
        f"outputs; {len(stages)} stages, runs chain_noise, chain_restart0 to chain_restart{len(stages) - 1} and "
        f"step_check")

    # Run each stage's noise, its restarts and the whole-chain steps side by side
    with ThreadPoolExecutor(3) as pool:
        noise_job = pool.submit(stage_noise, corner, "chain_noise", lines, data, stages, options)
        restart_job = pool.submit(stage_sensitivity, corner, "chain_restart", restart_chain(vdd), data, stages,
                                  RESTART_DRIVEN, options, restart_nodes(data))
        step_job = pool.submit(step_run, corner, lines + "\n" + clear, data, stages, options)
        sensitivities = restart_job.result()
        results = [replace(result, sensitivity=sensitivity.value)
                   for result, sensitivity in zip(noise_job.result(), sensitivities)]
        shifts = step_job.result()
    worst = max(sensitivities, key=lambda sensitivity: abs(sensitivity.offset))
    log(f"noise: restarts from {RESTART_LEAD * 1e12:g} ps before each edge's start land within "
        f"{abs(worst.offset) * 1e15:.1f} fs of the snapshot's crossings without the step ({worst.stage.name})")
    rows, sides, total = stage_table(results, REFERENCE / 2)
    log_table(rows, sides, total, "chain_noise and chain_restart")

    # Check the restarts' sensitivities against the whole chain
    checked = step_check(shifts, sensitivities)
    for name, sign, predicted, measured in checked:
        log(f"noise: step check, {sign * STEP_CURRENT * 1e6:+.1f} uA at {name} moves its crossing {measured * 1e15:+.1f} fs "
            f"in the whole chain for {predicted * 1e15:+.1f} fs predicted (tolerance {STEP_CHECK_TOLERANCE * 100:g} %)")

    # The low-offset part and the white floor come from different bands of the same sources: the
    # noise at the offset itself, slow against every edge, so that the quasi-static dt/dI holds, and
    # the noise above half the reference, which each edge samples and folds down flat. They add at
    # every offset.
    offsets = OFFSETS[OFFSETS <= REFERENCE / 2]
    baseband = sum(result.baseband(offsets) for result in results)
    psd = isf.edge_phase_noise(offsets, baseband, total.white ** 2, REFERENCE)
    former = isf.edge_phase_noise(offsets, sum(result.voltage_baseband(offsets) for result in results),
                                  total.white ** 2, REFERENCE)
    log(f"noise: divider and PFD jitter {total.white * 1e15:.1f} fs rms white a reference edge, and "
        f"{total.current * 1e15:.1f} fs from {LOW_OFFSET / 1e3:g} kHz to {REFERENCE / 2e6:g} MHz by noise current "
        f"and timing sensitivity ({total.voltage * 1e15:.1f} fs as node voltage over slew, not used); input phase "
        f"noise {psd[0]:.3e} rad^2/Hz at {offsets[0] / 1e3:g} kHz and {psd[-1]:.3e} at {offsets[-1] / 1e6:g} MHz")
    return NoiseSource("input", list(offsets), list(psd)), dict(
        jitter_s=total.white, low_offset_s=total.current, low_offset_voltage_s=total.voltage, stages=rows,
        sides=sides, step_check=checked, former_source=NoiseSource("input", list(offsets), list(former)))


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
