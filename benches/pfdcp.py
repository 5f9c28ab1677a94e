"""Detector, pump and filter bench"""

import numpy as np

from fintank import measure, pump, spice

PERIOD = 5e-9
EDGE = 50e-12
# The controller's acquisition code (ACQUIRE_CODE_RESET), the code in use before trim
CODE = 7
# Largest time steps. At 20 ps the zero-charge offset moves by up to 1.5 ps with where the steps
# fall on the clock edges, and at 10 ps by 0.05 ps. The window's flags are decided 50 ps or more
# from its edges.
LOCK_STEP = 10e-12
WINDOW_STEP = 25e-12
# Run time after the last cycle's start, past the end of its bounds
TAIL = PERIOD / 2 + 0.5e-9
SEARCH_SETTLE = 1
SEARCH_CYCLES = 1
SEARCH_OFFSET = 25e-12
# Search levels 5 and 55 ps after ref at the sources, which fb's path brings to the pins 12 to 27 ps
# later. The line's zero lands within 2.5 ps of the lock point, where the spur is read.
SEARCH_CENTRE = 30e-12
# The pump's charge a cycle settles in about eight cycles from the deck's start
LOCK_SETTLE = 8
# The spur's DFT needs two whole cycles inside the nominal run's bounds
LOCK_CYCLES = 3
SAMPLE_LOCK_CYCLES = 1
WINDOW_LOCK = 32
# Offset, figure, and whether the flag must rise there
WINDOW_CASES = ((200e-12, "window_fail_200ps", False), (-200e-12, "window_fail_200ps", False),
                (300e-12, "window_fail_300ps", True), (-300e-12, "window_fail_300ps", True))
WINDOW_CYCLES = 2
KVCO_BAND = 3
KVCO_STEP = 0.1
OSCILLATOR_WINDOW = (2.0e-9, 4.0e-9)
# The vco bench's 2 ps step. At 3 ps the kvco run at 0.67 V stopped on "Timestep too small" at the
# bandgap's HBT at ss devices and -40 C.
OSCILLATOR_STEP = 2e-12
PRESET_HOLD = 200e-9


def stop_time(offsets):
    return 1e-9 + (len(offsets) - 1) * PERIOD + TAIL


def clocks(vdd, offsets):
    """ref through a kit buffer, and fb as a PWL clock whose rising edge in cycle k comes offsets[k]
    after ref's, through a kit inverter for stage 4's output and an inverter of div16_tspc's output
    buffer size, with pll_top's loads."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = 1e-9 + k * PERIOD + offset
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    fb = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    # Hold both clocks low without offsets
    ref = f"pulse(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})" if len(offsets) else "0"
    return f"""
Vbench bench_supply 0 {vdd}
Vref ref_source 0 {ref}
Xref_buffer ref ref_source bench_supply 0 sg13g2_buf_4
Vfb fb_source 0 pwl({fb})
* The output inverter driven from a kit gate, as stage 4's output drives it. With the PWL straight
* on its gates the model bench's detector run at slow stopped on "Timestep too small" where a ref
* edge met the run's end.
Xfb_stage fb_stage fb_source bench_supply 0 sg13g2_inv_1
Xfb_inverter_n fb fb_stage 0 0 sg13_lv_nmos w=2u l=0.13u
Xfb_inverter_p fb fb_stage bench_supply bench_supply sg13_lv_pmos w=4u l=0.13u
* Wire loads as at the top level, the controller's input on fb and its flip-flop on window_fail
Cwire_ref ref 0 10f
Cwire_fb fb 0 20f
Ccontroller_fb fb 0 10f
Cwire_window window_fail 0 13f
"""


def detector(vdd, outputs="up upb dn dnb"):
    """The PFD, first in every deck so that the decks of a run draw the same mismatch, started with both flip-flops clear."""
    return f"""
Xpfd ref fb {outputs} window_fail vddd 0 pfd
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
Vddd vddd 0 {vdd}
"""


def pump_lines(vdd):
    """The pump at code CODE, second in every deck that holds it."""
    codes = "\n".join(f"Vcode{k} code{k} 0 {vdd if CODE >> k & 1 else 0}" for k in range(4))
    return f"""
Xcp up upb dn dnb code0 code1 code2 code3 cp_en icp_ref pump_out vdda 0 cp
Vdda vdda 0 {vdd}
{codes}
Ven cp_en 0 {vdd}
Vsense pump_out vctrl 0
"""


def filter_lines(vdd):
    """The loop filter, third, with its preset off and the ladder taps at their nominal levels."""
    return f"""
Xfilter vctrl 0 0 vtap_lo vtap_mid vtap_hi filter_supply 0 loop_filter
Vfilter filter_supply 0 {vdd}
Vtap_lo vtap_lo 0 {0.25 * vdd}
Vtap_mid vtap_mid 0 {0.5 * vdd}
Vtap_hi vtap_hi 0 {0.75 * vdd}
Cwire_vtap_lo vtap_lo 0 10f
Cwire_vtap_mid vtap_mid 0 10f
Cwire_vtap_hi vtap_hi 0 10f
"""


def reference_lines():
    """The bias cell's pump reference, after the clocks."""
    return f"""
{spice.bias_cell("vdda", {"icp_ref": "icp_ref"}, "_reference")}
"""


def front(vdd, offsets, outputs="up upb dn dnb"):
    """Detector, pump, filter, clocks and reference in the order pll_top names the blocks, the same
    in every deck of a run, so that each deck of a mismatch sample draws the same devices."""
    return detector(vdd, outputs) + pump_lines(vdd) + filter_lines(vdd) + clocks(vdd, offsets) + reference_lines()


def lock_deck(name, vdd, vstart, offsets, load):
    """PFD, pump and filter with vctrl started at vstart, loaded by the core's vctrl capacitance, and fb
    following an offset program."""
    return front(vdd, offsets) + f"""
* The core's vctrl input, as measured in this run at the same vctrl
Cvaractor vctrl 0 {load:.4e}
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}
Cwire_up up 0 6f
Cwire_upb upb 0 6f
Cwire_dn dn 0 6f
Cwire_dnb dnb 0 6f
Cwire_vctrl vctrl 0 20f
.tran 5p {stop_time(offsets):.5e} 0 {LOCK_STEP:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ref) v(fb) v(upb) v(dn) v(vctrl) i(vsense) i(vddd) i(vdda)
.endc
"""


def window_deck(name, vdd, offsets):
    """The PFD alone, for its phase window, loaded with the pump's switch gates."""
    return detector(vdd) + clocks(vdd, offsets) + f"""
* Pump switch gates (10 um PMOS, 6 um NMOS) at half the supply, and their 6 fF wires
Cgate_up up 0 17f
Cgate_upb upb 0 17f
Cgate_dn dn 0 14f
Cgate_dnb dnb 0 14f
.tran 5p {stop_time(offsets):.5e} 0 {WINDOW_STEP:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ref) v(fb) v(window_fail)
.endc
"""


# Held points of the pump current run: both switches on at each end, then up alone at each end
HOLD = 200e-9
MOVE = 100e-9
AVERAGE = 50e-9


def held_points(vdd, ends):
    """(vctrl, dn) of each held point, in the order the run takes them."""
    low, high = ends["low"], ends["high"]
    return [(low, vdd), (high, vdd), (high, 0.0), (low, 0.0)]


def mismatch_deck(name, vdd, ends):
    """Pump output current into a held vctrl at both ends of the range, with both switches on and
    with up alone, each point held in a transient. A DC sweep through the same points took some
    mismatch samples at fast onto a second solution, with up alone at the low end carrying 68 uA
    of its 315 uA, where a transient from the same point settles to 315 uA."""
    points = held_points(vdd, ends)
    knots, time = [], 0.0
    for k, point in enumerate(points):
        if k:
            time += MOVE
        knots.append((time, point))
        time += HOLD
        knots.append((time, point))
    vctrl = " ".join(f"{t:.4e} {v:.4f}" for t, (v, _) in knots)
    dn = " ".join(f"{t:.4e} {d:g}" for t, (_, d) in knots)
    measures = "\n".join(f"meas tran point{k}_net avg i(vsense) from={t - AVERAGE:.4e} to={t:.4e}"
                         for k, (t, _) in enumerate(knots[1::2]))
    return front(vdd, [], "spare_up spare_upb spare_dn spare_dnb") + f"""
Vup up 0 {vdd}
Vupb upb 0 0
Vvctrl vctrl 0 pwl({vctrl})
Vdn dn 0 pwl({dn})
Bdnb dnb 0 v = {vdd:g} - v(dn)
.tran 1n {time:.4e} 0 1n
.control
run
{measures}
.endc
"""


def oscillator_deck(name, vdd, vctrl):
    """The core and coil in band KVCO_BAND, loaded with 50 fF a side, at one control voltage."""
    bands = "\n".join(f"Vband{k} band{k} 0 {vdd if KVCO_BAND >> k & 1 else 0}" for k in range(3))
    return f"""
Vdda vdda 0 {vdd}
Xcoil outp outn vdda coil
Xcore outp outn vctrl band0 band1 band2 ibias vbias_hi vbias_lo vdda 0 vco_core
{bands}
{spice.bias_cell("vdda", {"ibias_vco": "ibias", "vbias_hi": "vbias_hi", "vbias_lo": "vbias_lo"})}
Vcontrol vctrl 0 {vctrl:.4f}
Cload_p outp 0 50f
Cload_n outn 0 50f
Ikick outp outn pwl(0 0 10p 1m 60p 1m 70p 0)
.tran {OSCILLATOR_STEP:g} {OSCILLATOR_WINDOW[1] + 0.05e-9:.4e} 0 {OSCILLATOR_STEP:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(outp) v(outn)
.endc
"""


def preset_deck(name, vdd, load):
    """The filter preset from 0.3 V to the high tap, then to the low tap, on the bias cell's ladder."""
    start, switch = 10e-9, 10e-9 + PRESET_HOLD
    stop = switch + PRESET_HOLD

    def level(times_levels):
        return " ".join(f"{t:.4e} {v:g}" for t, v in times_levels)

    # preset0 is high in both phases, preset1 only in the first (11, then 01)
    preset0 = level([(0, 0), (start, 0), (start + EDGE, vdd)])
    preset1 = level([(0, 0), (start, 0), (start + EDGE, vdd), (switch, vdd), (switch + EDGE, 0)])
    return f"""
Xfilter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda 0 loop_filter
Xbias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias
Vdda vdda 0 {vdd}
Vpd pd 0 0
* The receiving blocks' diodes, as fixed gate voltages
Vload_vco ibias_vco 0 0.45
Vload_div ibias_div 0 0.45
Vload_drv ibias_drv 0 0.45
Vload_cp icp_ref 0 0.45
* The core's vctrl input at its largest, for the slowest preset
Cvaractor vctrl 0 {load:.4e}
Cwire_vctrl vctrl 0 20f
Cwire_vtap_lo vtap_lo 0 10f
Cwire_vtap_mid vtap_mid 0 10f
Cwire_vtap_hi vtap_hi 0 10f
.ic v(vctrl)=0.3 v(xfilter.zero)=0.3
Vbench bench_supply 0 {vdd}
Vpreset0 preset0_source 0 pwl({preset0})
Xpreset0_buffer preset0 preset0_source bench_supply 0 sg13g2_buf_4
Vpreset1 preset1_source 0 pwl({preset1})
Xpreset1_buffer preset1 preset1_source bench_supply 0 sg13g2_buf_4
.tran 0.1n {stop:.4e} 0 0.5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(vctrl) v(xfilter.zero) v(vtap_lo) v(vtap_hi)
.endc
"""


def varactor_deck(name, vdd, points):
    """Small-signal capacitance of the core's vctrl input at each lock point, core biased."""
    cores = []
    for label, vctrl in points.items():
        bands = "\n".join(f"Vband{k}_{label} band{k}_{label} 0 {vdd if KVCO_BAND >> k & 1 else 0}" for k in range(3))
        cores.append(f"""
Xcoil_{label} outp_{label} outn_{label} vdda coil
Xcore_{label} outp_{label} outn_{label} vctrl_{label} band0_{label} band1_{label} band2_{label} ibias_{label} vbias_hi_{label} vbias_lo_{label} vdda 0 vco_core
{bands}
{spice.bias_cell("vdda", {"ibias_vco": f"ibias_{label}", "vbias_hi": f"vbias_hi_{label}", "vbias_lo": f"vbias_lo_{label}"}, f"_{label}")}
Cload_p_{label} outp_{label} 0 50f
Cload_n_{label} outn_{label} 0 50f
Vcontrol_{label} vctrl_{label} 0 dc {vctrl:.4f} ac 1""")
    return f"""
Vdda vdda 0 {vdd}
{"".join(cores)}
.control
{spice.capacitance_probe({f"c_{label}": f"vcontrol_{label}" for label in points})}
.endc
"""


def table(corner, name):
    return spice.table(corner.folder / "runs" / f"{name}.dat")


def ref_edges(corner, data):
    return measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2)


def pin_offset(corner, data, first, last):
    """Mean offset of fb after ref at the PFD's pins over cycles first to last."""
    offsets = measure.phase_offsets(ref_edges(corner, data), measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2))
    if len(offsets) <= last:
        raise measure.MeasurementError(f"{len(offsets)} clock edges, cycle {last} wanted")
    return float(np.mean(offsets[first:last + 1]))


def oscillator_gain(corner):
    """Kvco from the real core about the middle tap."""
    points = [corner.vdd / 2 - KVCO_STEP, corner.vdd / 2 + KVCO_STEP]
    frequencies = []
    for k in range(2):
        data = table(corner, f"kvco_{k}")
        inside = (data["time"] >= OSCILLATOR_WINDOW[0]) & (data["time"] <= OSCILLATOR_WINDOW[1])
        frequencies.append(measure.frequency(data["time"][inside], (data["v(outp)"] - data["v(outn)"])[inside]))
    gain = (frequencies[1] - frequencies[0]) / (points[1] - points[0])
    print(f"kvco: band {KVCO_BAND}, {frequencies[0] / 1e9:.4f} GHz at {points[0]:.2f} V and "
          f"{frequencies[1] / 1e9:.4f} GHz at {points[1]:.2f} V, {gain / 1e6:.1f} MHz/V", flush=True)
    if gain <= 0:
        raise measure.MeasurementError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    return gain


def pump_currents(corner, log, ends):
    """Up and down current at each end."""
    points = held_points(corner.vdd, ends)
    found_net = spice.measures(log, [f"point{k}_net" for k in range(len(points))])
    vctrl, dn = (np.array(column) for column in zip(*points))
    net = np.array([found_net[f"point{k}_net"] for k in range(len(points))])
    found = {}
    for label, level in ends.items():
        up_current, down_current = pump.up_down_currents(vctrl, dn, net, level, corner.vdd)
        if not (up_current > 0 and down_current > 0):
            raise measure.MeasurementError(f"{label} end: up {up_current:.3g} A, down {down_current:.3g} A")
        print(f"pump: {label} end, up {up_current * 1e6:.2f} uA, down {down_current * 1e6:.2f} uA, "
              f"mismatch {mismatch_pct(up_current, down_current):+.3f} %", flush=True)
        found[label] = (up_current, down_current)
    return found


def mismatch_pct(up_current, down_current):
    return 100 * (up_current - down_current) / up_current


def charge_slope(currents, ends, vctrl):
    """Net charge a second of fb delay at vctrl, the mean of the up and down currents, interpolated
    between the ends. The search's own slope read 15 % below the pump current at slow, since its
    charge a cycle still drifts in the first cycles of a level."""
    levels = [ends["low"], ends["high"]]
    means = [np.mean(currents["low"]), np.mean(currents["high"])]
    return float(np.interp(vctrl, levels, means))


def search_program():
    return pump.two_level_program(SEARCH_CENTRE - SEARCH_OFFSET, SEARCH_CENTRE + SEARCH_OFFSET, SEARCH_SETTLE,
                                  SEARCH_CYCLES)


def zero_charge(corner, label):
    """Pin offset of zero net charge between the search's two offsets, and the pins' lag on the program."""
    data = table(corner, f"search_{label}")
    edges = ref_edges(corner, data)
    _, minus, plus = search_program()
    points, lags = [], []
    for (first, last), programmed in ((minus, SEARCH_CENTRE - SEARCH_OFFSET), (plus, SEARCH_CENTRE + SEARCH_OFFSET)):
        bounds = pump.cycle_bounds(edges, first, last, PERIOD)
        offset = pin_offset(corner, data, first, last)
        points.append((offset, pump.cycle_charges(data["time"], data["i(vsense)"], bounds).mean()))
        lags.append(offset - programmed)
    offset, _ = pump.zero_crossing(*points)
    print(f"search: vctrl {label}, {points[0][1] * 1e15:+.3f} fC at {points[0][0] * 1e12:+.2f} ps and "
          f"{points[1][1] * 1e15:+.3f} fC at {points[1][0] * 1e12:+.2f} ps, zero at {offset * 1e12:+.2f} ps", flush=True)
    return offset, float(np.mean(lags))


def lock_figures(corner, label, slope, kvco, cycles):
    """Zero-charge offset, overlap, spur and power with fb held near zero charge for cycles after the
    settling ones. The spur is None without kvco."""
    vdd = corner.vdd
    data = table(corner, f"lock_{label}")
    time = data["time"]
    last = LOCK_SETTLE + cycles - 1
    bounds = pump.cycle_bounds(ref_edges(corner, data), LOCK_SETTLE, last, PERIOD)
    start, stop = bounds[0], bounds[-1]

    # Correct the held offset by one secant step from its residual charge
    held = pin_offset(corner, data, LOCK_SETTLE, last)
    residual = pump.cycle_charges(time, data["i(vsense)"], bounds).mean()
    corrected = held - residual / slope
    print(f"lock: vctrl {label}, held at {held * 1e12:+.2f} ps leaves {residual * 1e15:+.4f} fC a cycle, "
          f"so zero charge lies at {corrected * 1e12:+.2f} ps", flush=True)

    # Time both main switches are on, upb low and dn high
    overlap = pump.overlap(time, vdd - data["v(upb)"], data["v(dn)"], vdd / 2, bounds)
    if not 0 < overlap < PERIOD / 2:
        raise measure.MeasurementError(f"vctrl {label}: up and dn overlap for {overlap * 1e12:.0f} ps")
    spur = None
    if kvco is not None:
        inside = (time >= start) & (time <= stop)
        spur = measure.spur_dbc(time[inside], data["v(vctrl)"][inside], 1 / PERIOD, kvco)
    power = (measure.supply_power(time, data["i(vddd)"], vdd, start, stop)
             + measure.supply_power(time, data["i(vdda)"], vdd, start, stop))
    return corrected, overlap, spur, power


def preset_settling(corner):
    """Time for vctrl and the R-C1 node to come within 1 % of the tap, worst of the two presets."""
    data = table(corner, "preset")
    start, switch = 10e-9, 10e-9 + PRESET_HOLD
    times = []
    for begin, end, tap in ((start, switch, "v(vtap_hi)"), (switch, switch + PRESET_HOLD, "v(vtap_lo)")):
        for node in ("v(vctrl)", "v(xfilter.zero)"):
            times.append(pump.settling_time(data["time"], data[node], data[tap], 0.01, begin, end))
    return max(times)


def varactor_loads(corner, log, points):
    """The core's vctrl capacitance at each lock point, from the AC run's log."""
    found = spice.measures(log, [f"c_{label}" for label in points])
    loads = {label: found[f"c_{label}"] for label in points}
    if not all(0 < load < 10e-12 for load in loads.values()):
        raise measure.MeasurementError(f"vctrl capacitance {loads} is not a plausible load")
    print("varactor: core's vctrl capacitance " + ", ".join(f"{loads[label] * 1e15:.0f} fF at {v:.2f} V"
                                                      for label, v in points.items()), flush=True)
    return loads


def window_figures(corner, program):
    """window_fail over the locked cycles and each window case, sampled on the ref edge after each cycle."""
    data = table(corner, "window")
    edges = ref_edges(corner, data)
    if len(edges) < len(program):
        raise measure.MeasurementError(f"{len(edges)} reference edges for {len(program)} cycles")
    flags = pump.sampled(data["time"], data["v(window_fail)"], edges, corner.vdd / 2)
    held = flags[1:WINDOW_LOCK + 1]
    print(f"window: {int(held.sum())} of {len(held)} cycles raised window_fail at "
          f"{pin_offset(corner, data, 1, WINDOW_LOCK - 1) * 1e12:+.2f} ps", flush=True)
    spice.report("window_fail_lock", float(held.any()))
    for k, (_, figure, must_rise) in enumerate(WINDOW_CASES):
        first = WINDOW_LOCK + k * WINDOW_CYCLES
        seen = flags[first + 1:first + WINDOW_CYCLES + 1]
        print(f"window: {pin_offset(corner, data, first, first + WINDOW_CYCLES - 1) * 1e12:+.1f} ps at the pins "
              f"raised window_fail in {int(seen.sum())} of {len(seen)} cycles", flush=True)
        # Count a raised flag only if every cycle raised it, and a clear one only if none did
        spice.report(figure, float(seen.all() if must_rise else seen.any()))


def main():
    corner = spice.corner()
    vdd = corner.vdd
    # The lock points take the middle of the range as well as its ends
    points = {"low": 0.3, "middle": vdd / 2, "high": vdd - 0.3}
    ends = {label: points[label] for label in ("low", "high")}

    # A mismatch sample is judged only on phase error and pump mismatch, so it leaves out the
    # oscillator gain, the preset and the window, which take most of the bench's time.
    sample = spice.mismatch_sample(corner)
    kind = "mismatch sample, phase error and pump mismatch only" if sample else "nominal devices"
    print(f"pfdcp: corner {corner.name}, {kind}, code {CODE}, vctrl held at "
          + ", ".join(f"{v:.2f}" for v in points.values()) + " V", flush=True)

    # Run the pump's DC currents, the oscillator's vctrl capacitance and its gain
    jobs = [("mismatch", spice.deck(corner, "Pump currents", mismatch_deck("mismatch", vdd, ends))),
            ("varactor", spice.deck(corner, "Oscillator vctrl capacitance", varactor_deck("varactor", vdd, points)))]
    if not sample:
        jobs += [(f"kvco_{k}", spice.deck(corner, f"Oscillator at {v:.2f} V", oscillator_deck(f"kvco_{k}", vdd, v)))
                 for k, v in enumerate([vdd / 2 - KVCO_STEP, vdd / 2 + KVCO_STEP])]
    purpose = "pump currents and vctrl load" if sample else "pump currents, vctrl load and oscillator gain"
    print(f"pfdcp: {len(jobs)} runs for {purpose}", flush=True)
    logs = spice.run_many(corner, jobs)
    currents = pump_currents(corner, logs[0], ends)
    loads = varactor_loads(corner, logs[1], points)
    kvco = None if sample else oscillator_gain(corner)

    # Run the preset and the zero-charge search, fb SEARCH_OFFSET either side of SEARCH_CENTRE at each point
    jobs = [] if sample else [("preset", spice.deck(corner, "Filter preset",
                                                    preset_deck("preset", vdd, max(loads.values()))))]
    program, _, _ = search_program()
    for label, vstart in points.items():
        jobs.append((f"search_{label}", spice.deck(corner, f"Search, vctrl {vstart:.2f} V",
                                                   lock_deck(f"search_{label}", vdd, vstart, program, loads[label]))))
    print(f"pfdcp: {len(jobs)} runs for " + ("" if sample else "the preset and ") + "the zero-charge search",
          flush=True)
    spice.run_many(corner, jobs)
    if not sample:
        settle = preset_settling(corner)
        print(f"preset: vctrl and C1 within 1 % of the tap after {settle * 1e9:.1f} ns", flush=True)
    found = {label: zero_charge(corner, label) for label in points}

    # Hold each point at its zero-charge offset, and take the PFD alone through the window cases
    # Programmed offsets are moved by the lag that the search saw at the pins, so the pins see the wanted offset.
    lag = found["low"][1]
    lock_offset = max((offset for offset, _ in found.values()), key=abs)
    window_program = [lock_offset - lag] * WINDOW_LOCK
    for offset, _, _ in WINDOW_CASES:
        window_program += [offset - lag] * WINDOW_CYCLES
    window_program.append(lock_offset - lag)
    cycles = SAMPLE_LOCK_CYCLES if sample else LOCK_CYCLES
    jobs = [(f"lock_{label}", spice.deck(corner, f"Lock, vctrl {vstart:.2f} V", lock_deck(
        f"lock_{label}", vdd, vstart, [found[label][0] - found[label][1]] * (LOCK_SETTLE + cycles), loads[label])))
        for label, vstart in points.items()]
    if not sample:
        jobs.append(("window", spice.deck(corner, "Phase window", window_deck("window", vdd, window_program))))
    print(f"pfdcp: {len(jobs)} runs in lock" + ("" if sample else " and through the window cases"), flush=True)
    spice.run_many(corner, jobs)

    # Report each point, and the pump mismatch at each end
    for label in points:
        slope = charge_slope(currents, ends, points[label])
        corrected, overlap, spur, power = lock_figures(corner, label, slope, kvco, cycles)
        spice.report("phase_error_ps", abs(corrected) * 1e12)
        spice.report("reset_pulse_ps", overlap * 1e12)
        if label in currents:
            up_current, down_current = currents[label]
            spice.report("mismatch_pct", abs(mismatch_pct(up_current, down_current)))
        if not sample:
            spice.report("spur_dbc", spur)
        spice.report("pfdcp_power_mw", power * 1e3)

    # Report the window and the preset
    if not sample:
        window_figures(corner, window_program)
        spice.report("preset_settle_ns", settle * 1e9)


if __name__ == "__main__":
    main()
