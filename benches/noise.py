"""Noise sources of the loop"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fintank import isf, measure, spice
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

# Divider chain run: the TSPC needs about 6 ns to start, then one fb period, at 50 steps a tank cycle
CHAIN_START = 6e-9
CHAIN_STEP = 1 / (50 * TARGET)
# The snapshot starts 1.2 ns before the fb edge, to take in the converter's input edge at slow
CHAIN_WINDOW = (1.2e-9, 0.4e-9)

# A 1 MH choke holds a node's bias and leaves it free at every offset above 1 kHz
CHOKE = "1e6"


def log(text):
    # Write each line in one call, since the divider runs print from a second thread
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def oscillator(band, vctrl, vdd, chain=False):
    """Coil and core in band at vctrl, biased by the bias cell with pd low, loaded by the divider and
    driver as benches/vco.py loads them. With chain, the converter, TSPC divider and PFD follow the
    divide-by-2 instead of its estimated load."""
    lines = [f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vdd}", "Vpd pd_source 0 0", "Rpd pd_source pd 1k"]
    for bit in range(3):
        lines += [f"Vband{bit} band{bit}_source 0 {vdd if band >> bit & 1 else 0}",
                  f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += [
        "Xbias pd ibias_core ibias_divider icp_ref ibias_driver vtap_lo vtap_mid vtap_hi vdda 0 bias",
        "Cwire_ibias_core ibias_core 0 40f",
        "Cwire_ibias_divider ibias_divider 0 40f",
        "Cwire_ibias_driver ibias_driver 0 40f",
        "Cwire_icp_ref icp_ref 0 40f",
        # The pump's reference diode loads icp_ref
        "Xpump_reference icp_ref icp_ref 0 0 sg13_lv_nmos w=16u l=4u ng=4",
        "Xcoil outp outn vdda coil",
        "Xcore outp outn vctrl band0 band1 band2 ibias_core vdda 0 vco_core",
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
            # Pump switch gates with their wires, and the controller's flip-flop on window_fail
            "Cgate_up up 0 17f",
            "Cgate_upb upb 0 17f",
            "Cgate_dn dn 0 14f",
            "Cgate_dnb dnb 0 14f",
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
              "ref_source", *free}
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


def pump_noise(corner, vctrl, code, reset_pulse_s):
    """Pump current noise into vctrl held at the lock point with both switches on, averaged over the
    reference cycle in lock, kind pump. An estimate from .noise at that one bias point."""
    vdd = corner.vdd
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    body = f"""
Vdda vdda 0 {vdd}
Vpd pd 0 0
Xbias pd ibias_vco ibias_div icp_ref ibias_drv vtap_lo vtap_mid vtap_hi vdda 0 bias
* The other blocks' bias diodes, as fixed gate voltages
Vload_vco ibias_vco 0 0.45
Vload_div ibias_div 0 0.45
Vload_drv ibias_drv 0 0.45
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


def chain_nodes(data, vdd):
    """The edge path of one fb rising edge and of the reference edge beside it, as (label, node,
    crossing time, level). Each upstream node's crossing is its last one before the next node's, and
    each flip-flop node's the first after the clock's."""
    fb_edge = measure.crossings(data["time"], data["fb"], vdd / 2)
    if len(fb_edge) != 1:
        raise spice.SimulationError(f"chain_snapshot: {len(fb_edge)} fb rising edges in the window, 1 wanted")
    path = [("fb", "fb", fb_edge[0], vdd / 2)]

    def crossing(node, after=None, before=None):
        values = data[node] if node != "divided" else data["divided_p"] - data["divided_n"]
        level = 0.0 if node == "divided" else 0.5 * (values.max() + values.min())
        times = np.sort(np.concatenate([measure.crossings(data["time"], values, level, rising)
                                        for rising in (True, False)]))
        chosen = times[times < before][-1:] if before is not None else times[times > after][:1]
        if not len(chosen) or values.max() - values.min() < 0.2:
            raise spice.SimulationError(f"chain_snapshot: node {node} does not switch in the window")
        return chosen[0], level

    # Upstream of fb
    for node in ("xdiv16.stage4_q", "xdiv16.stage3_q", "xdiv16.stage2_q", "xdiv16.stage1_q", "div2_clk",
                 "xconvert.inverted", "xconvert.amplified", "divided"):
        time, level = crossing(node, before=path[-1][2])
        path.append((node, node, time, level))

    # Through each detector flip-flop, leaving out the bench's reference buffer
    ref_edge = measure.crossings(data["time"], data["ref"], vdd / 2)[:1]
    if not len(ref_edge):
        raise spice.SimulationError("chain_snapshot: no reference edge in the window")
    for start, flop in ((fb_edge[0], "xpfd.xdnff"), (ref_edge[0], "xpfd.xupff")):
        time = start
        for node in (f"{flop}.clkneg", f"{flop}.clkpos"):
            time, level = crossing(node, after=time)
            path.append((node, node, time, level))
    return path


def divider_noise(corner, band, vctrl):
    """Phase noise that the divider chain and the PFD add to each edge, in reference-rate radians at
    the PFD input, kind input. An estimate: the noise of each node of the edge path is taken by .noise
    with every node frozen at the instant that node crosses, and divided by its slew there."""
    vdd = corner.vdd
    lines = oscillator(band, vctrl, vdd, chain=True)
    # Tie every node to ground through 1 Tohm, since the TSPC holds floating nodes at the operating point
    options = ".options rshunt=1e12"
    period = 1 / REFERENCE

    # Find an fb rising edge once the chain runs
    log("noise: divider chain, run chain_edges")
    stop = CHAIN_START + period + 0.5e-9
    reference = f"Vref ref_source 0 0\nXref_buffer ref ref_source vddd 0 sg13g2_buf_4"
    spice.run(corner, "chain_edges", spice.deck(corner, "Divider chain edges", transient(
        lines + "\n" + reference, "chain_edges", stop, "v(fb)", step=CHAIN_STEP, options=options)))
    edges_data = spice.table(corner.folder / "runs" / "chain_edges.dat")
    fb_edges = measure.crossings(edges_data["time"], edges_data["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > CHAIN_START]
    if not len(fb_edges):
        raise spice.SimulationError(f"chain_edges: fb has no rising edge after {CHAIN_START * 1e9:g} ns")
    edge = fb_edges[0]

    # Rerun to that edge with the reference edge beside it, saving every node around it
    delay = edge - 40e-12 / 2 - 0.1e-9
    reference = (f"Vref ref_source 0 pulse(0 {vdd} {delay:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})\n"
                 "Xref_buffer ref ref_source vddd 0 sg13g2_buf_4")
    log(f"noise: edge path around the fb edge at {edge * 1e9:.3f} ns, run chain_snapshot")
    spice.run(corner, "chain_snapshot", spice.deck(corner, "Divider chain snapshot", transient(
        lines + "\n" + reference, "chain_snapshot", edge + CHAIN_WINDOW[1], "all",
        start=edge - CHAIN_WINDOW[0], step=CHAIN_STEP, options=options)))
    data = spice.table(corner.folder / "runs" / "chain_snapshot.dat")
    path = chain_nodes(data, vdd)
    nodes = held_nodes(data)

    # Freeze the circuit at each node's crossing and take that node's noise
    blocks, slews = [], []
    for k, (label, node, time, level) in enumerate(path):
        output = "v(divided_p, divided_n)" if node == "divided" else f"v({node})"
        values = data["divided_p"] - data["divided_n"] if node == "divided" else data[node]
        slews.append(abs(np.interp(time, data["time"], np.gradient(values, data["time"]))))
        blocks += [alter_lines(snapshot(data, nodes, time)), f"noise {output} vnoise_input {NOISE_SWEEP}",
                   f"setplot noise{2 * k + 1}", f"wrdata chain_noise{k}.dat onoise_spectrum"]
    body = f"""
{lines}
{reference}
{hold_lines(nodes)}
{NOISE_INPUT}
{options}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(blocks)}
.endc
"""
    log(f"noise: {len(path)} nodes of the edge path, run chain_noise ({len(nodes)} held nodes)")
    spice.run(corner, "chain_noise", spice.deck(corner, "Edge path noise at frozen crossings", body))

    # Sum the timing noise of every node on the path
    baseband = np.zeros_like(OFFSETS)
    variance = 0.0
    for k, ((label, node, time, level), slew) in enumerate(zip(path, slews)):
        frequencies, density = noise_spectrum(corner, f"chain_noise{k}")
        node_variance = isf.band_power(frequencies, density, REFERENCE / 2, frequencies[-1]) / slew ** 2
        variance += node_variance
        baseband += np.array([at(frequencies, density, offset) for offset in OFFSETS]) / slew ** 2
        log(f"noise:   {label}: slew {slew / 1e9:.2f} V/ns, jitter {np.sqrt(node_variance) * 1e15:.1f} fs rms")
    offsets = OFFSETS[OFFSETS <= REFERENCE / 2]
    psd = isf.edge_phase_noise(offsets, baseband[:len(offsets)], variance, REFERENCE)
    log(f"noise: divider and PFD jitter {np.sqrt(variance) * 1e15:.1f} fs rms a reference edge, "
        f"input phase noise {psd[-1]:.3e} rad^2/Hz at {offsets[-1] / 1e6:g} MHz")
    return NoiseSource("input", list(offsets), list(psd)), dict(jitter_s=float(np.sqrt(variance)))


def sources(corner, band, vctrl, code, reset_pulse_s):
    """Every noise source of the loop at the lock point, as {name: NoiseSource}, with their figures."""
    # Run the divider chain's serial runs beside the others, which wait on each other too
    with ThreadPoolExecutor(1) as background:
        dividers = background.submit(divider_noise, corner, band, vctrl)
        found = {
            "oscillator": oscillator_noise(corner, band, vctrl),
            "pump": pump_noise(corner, vctrl, code, reset_pulse_s),
            "resistor": resistor_noise(corner),
            "dividers": dividers.result(),
        }
    return {name: source for name, (source, _) in found.items()}, {name: figures for name, (_, figures) in found.items()}
