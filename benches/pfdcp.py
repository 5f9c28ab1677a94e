"""Detector, pump and filter bench"""

import numpy as np

from fintank import measure, spice

PERIOD = 5e-9
EDGE = 40e-12
CODE = 7
SETTLE = 10
LOCK = 32
SEARCH = 12
SEARCH_SKIP = 4
SEARCH_OFFSET = 20e-12
WINDOW_CASES = ((200e-12, "window_fail_200ps"), (-200e-12, "window_fail_200ps"),
                (300e-12, "window_fail_300ps"), (-300e-12, "window_fail_300ps"))
WINDOW_CYCLES = 4
# The oscillator's vctrl input, taken at the low end of the varactor range seen in review, since
# less capacitance on vctrl gives more ripple.
VARACTOR_LOAD = 150e-15
KVCO_BAND = 3
KVCO_STEP = 0.1
OSCILLATOR_WINDOW = (2.0e-9, 4.0e-9)


def pump(vdd):
    """The pump, first in every deck so that each deck of a run draws the same pump mismatch."""
    codes = "\n".join(f"Vcode{k} code{k} 0 {vdd if CODE >> k & 1 else 0}" for k in range(4))
    return f"""
Xcp up upb dn dnb code0 code1 code2 code3 cp_en icp_ref pump_out vdda 0 cp
Vdda vdda 0 {vdd}
{codes}
Ven cp_en 0 {vdd}
* Bench current in place of the bias cell's pump reference, nominal at every corner
Ireference bench_supply icp_ref 20u
Vbench bench_supply 0 {vdd}
"""


def fb_source(vdd, offsets):
    """fb as a PWL clock whose rising edge in cycle k sits offsets[k] after ref's."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = 1e-9 + k * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "Vfb fb_source 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")"


def lock_deck(name, vdd, vstart, offsets):
    """PFD, pump and filter at one end of the range, with fb following an offset program."""
    stop = 1e-9 + len(offsets) * PERIOD
    return pump(vdd) + f"""
* Filter, preset released
Vsense pump_out vctrl 0
Xfilter vctrl 0 0 vtap_lo vtap_mid vtap_hi filter_supply 0 loop_filter
Vfilter filter_supply 0 {vdd}
Vtap_lo vtap_lo 0 {0.25 * vdd}
Vtap_mid vtap_mid 0 {0.5 * vdd}
Vtap_hi vtap_hi 0 {0.75 * vdd}
Cvaractor vctrl 0 {VARACTOR_LOAD}
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

* Detector, started with both flip-flops clear
Xpfd ref fb up upb dn dnb window_fail vddd 0 pfd
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
Vddd vddd 0 {vdd}

* Clocks with real edges through kit buffers
Vref ref_source 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Xref_buffer ref ref_source bench_supply 0 sg13g2_buf_4
{fb_source(vdd, offsets)}
Xfb_buffer fb fb_source bench_supply 0 sg13g2_buf_4

* Estimated wire loads, as at the top level, and the controller's flip-flop on window_fail
Cwire_ref ref 0 10f
Cwire_fb fb 0 20f
Cwire_up up 0 6f
Cwire_upb upb 0 6f
Cwire_dn dn 0 6f
Cwire_dnb dnb 0 6f
Cwire_vctrl vctrl 0 20f
Cwire_window window_fail 0 13f

.tran 5p {stop:.5e} 0 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ref) v(up) v(dn) v(vctrl) v(window_fail) i(vsense) i(vddd) i(vdda)
.endc
"""


def mismatch_deck(name, vdd):
    """Up and down currents into a held vctrl at both ends of the range, from a DC sweep."""
    low, high = 0.3, vdd - 0.3
    return pump(vdd) + f"""
Vsense pump_out vctrl 0
Vvctrl vctrl 0 {low}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
.control
set wr_singlescale
set wr_vecnames
dc Vvctrl {low} {high} {high - low}
let net = i(vsense)
wrdata {name}_both.dat net
alter @Vdn[dc] = 0
alter @Vdnb[dc] = {vdd}
dc Vvctrl {low} {high} {high - low}
let up_only = i(vsense)
wrdata {name}_up.dat up_only
.endc
"""


def oscillator_deck(name, vdd, vctrl):
    """The real core and coil in band KVCO_BAND, loaded with 50 fF a side, at one control voltage."""
    bits = "\n".join(f"Vband{k} band{k} 0 {vdd if KVCO_BAND >> k & 1 else 0}" for k in range(3))
    return f"""
Vdda vdda 0 {vdd}
Xcoil outp outn vdda coil
Xcore outp outn vctrl band0 band1 band2 ibias vdda 0 vco_core
{bits}
* Bench current in place of the bias cell's mirror output
Icore 0 ibias 100u
Vcontrol vctrl 0 {vctrl:.4f}
Cload_p outp 0 50f
Cload_n outn 0 50f
Ikick outp outn pwl(0 0 10p 1m 60p 1m 70p 0)
.tran 3p {OSCILLATOR_WINDOW[1] + 0.05e-9:.4e} 0 3p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(outp) v(outn)
.endc
"""


def windows(data, vdd, first, last):
    """Bounds of reference cycles first to last, each centred on its ref edge so that its pulses lie inside."""
    edges = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    if len(edges) <= last:
        raise measure.MeasurementError(f"{len(edges)} reference edges, cycle {last} wanted")
    return np.append(edges[first:last + 1] - PERIOD / 2, edges[last] + PERIOD / 2)


def charges(data, bounds):
    """Net pump charge into the filter in each cycle between bounds."""
    return measure.cycle_means(data["time"], data["i(vsense)"], bounds) * np.diff(bounds)


def oscillator_gain(corner):
    # Measure the core's gain about the middle tap
    middle = corner.vdd / 2
    points = [middle - KVCO_STEP, middle + KVCO_STEP]
    names = [f"kvco_{k}" for k in range(2)]
    spice.run_many(corner, [(name, spice.deck(corner, f"Oscillator at {v:.3f} V", oscillator_deck(name, corner.vdd, v)))
                            for name, v in zip(names, points)])
    frequencies = []
    for name in names:
        data = spice.table(corner.folder / "runs" / f"{name}.dat")
        inside = (data["time"] >= OSCILLATOR_WINDOW[0]) & (data["time"] <= OSCILLATOR_WINDOW[1])
        frequencies.append(measure.frequency(data["time"][inside], (data["v(outp)"] - data["v(outn)"])[inside]))
    gain = (frequencies[1] - frequencies[0]) / (points[1] - points[0])
    print(f"kvco: band {KVCO_BAND}, {frequencies[0] / 1e9:.4f} GHz at {points[0]:.2f} V and "
          f"{frequencies[1] / 1e9:.4f} GHz at {points[1]:.2f} V, gain {gain / 1e6:.1f} MHz/V", flush=True)
    if gain <= 0:
        raise measure.MeasurementError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    return gain


def zero_charge_offsets(corner, ends):
    # Step fb by -SEARCH_OFFSET then +SEARCH_OFFSET about ref and interpolate the net charge to zero
    program = [0.0] * SETTLE + [-SEARCH_OFFSET] * SEARCH + [SEARCH_OFFSET] * SEARCH + [SEARCH_OFFSET]
    names = [f"search_{label}" for label in ends]
    spice.run_many(corner, [(name, spice.deck(corner, f"Zero-charge search, vctrl {v:.2f} V", lock_deck(name, corner.vdd, v, program)))
                            for name, v in zip(names, ends.values())])
    found = {}
    for label, name in zip(ends, names):
        data = spice.table(corner.folder / "runs" / f"{name}.dat")
        early = charges(data, windows(data, corner.vdd, SETTLE + SEARCH_SKIP, SETTLE + SEARCH - 1)).mean()
        late = charges(data, windows(data, corner.vdd, SETTLE + SEARCH + SEARCH_SKIP, SETTLE + 2 * SEARCH - 1)).mean()
        if not late > early:
            raise measure.MeasurementError(f"{label} end: net charge {early:.3g} C at {-SEARCH_OFFSET:.0e} s "
                                           f"is not below {late:.3g} C at {SEARCH_OFFSET:.0e} s")
        found[label] = -SEARCH_OFFSET - early * 2 * SEARCH_OFFSET / (late - early)
        print(f"search: {label} end, net charge {early * 1e15:+.3f} fC at {-SEARCH_OFFSET * 1e12:.0f} ps and "
              f"{late * 1e15:+.3f} fC at {SEARCH_OFFSET * 1e12:+.0f} ps, zero at {found[label] * 1e12:+.2f} ps", flush=True)
    return found


def locked(corner, ends, offsets, kvco):
    # Hold each end at its zero-charge offset for LOCK cycles, then step through the window cases at the low end
    vdd = corner.vdd
    programs, names = {}, {}
    for label in ends:
        program = [offsets[label]] * (SETTLE + LOCK)
        if label == "low":
            for offset, _ in WINDOW_CASES:
                program += [offset] * WINDOW_CYCLES
        programs[label] = program + [offsets[label]]
        names[label] = f"lock_{label}"
    spice.run_many(corner, [(names[label], spice.deck(corner, f"Lock, vctrl {ends[label]:.2f} V",
                                                      lock_deck(names[label], vdd, ends[label], programs[label])))
                            for label in ends])

    for label in ends:
        data = spice.table(corner.folder / "runs" / f"{names[label]}.dat")
        time = data["time"]
        ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
        lock_bounds = windows(data, vdd, SETTLE, SETTLE + LOCK - 1)
        start, stop = lock_bounds[0], lock_bounds[-1]

        # Check that the offset holds the net charge at zero
        residual = charges(data, lock_bounds).mean()
        print(f"lock: {label} end at {offsets[label] * 1e12:+.2f} ps leaves {residual * 1e15:+.4f} fC a cycle", flush=True)

        # Measure the overlap of up and dn
        both = ((data["v(up)"] > vdd / 2) & (data["v(dn)"] > vdd / 2)).astype(float)
        overlap = measure.cycle_means(time, both, lock_bounds).mean() * PERIOD
        if not 0 < overlap < PERIOD / 2:
            raise measure.MeasurementError(f"{label} end: up and dn overlap {overlap * 1e12:.0f} ps in lock")

        # Take the spur from the ripple on vctrl
        inside = (time >= start) & (time <= stop)
        spur = measure.spur_dbc(time[inside], data["v(vctrl)"][inside], 1 / PERIOD, kvco)

        # Sum the detector and pump supplies
        power = (measure.supply_power(time, data["i(vddd)"], vdd, start, stop)
                 + measure.supply_power(time, data["i(vdda)"], vdd, start, stop))

        # Sample window_fail on ref, as the controller does, one cycle after each offset
        flags = np.interp(ref_edges, time, data["v(window_fail)"]) > vdd / 2
        if len(flags) < len(programs[label]):
            raise measure.MeasurementError(f"{label} end: {len(flags)} reference edges for {len(programs[label])} cycles")
        lock_flags = flags[SETTLE + 1:SETTLE + LOCK + 1]

        phase = abs(offsets[label]) * 1e12
        spice.report("phase_error_ps", phase)
        spice.report("reset_pulse_ps", overlap * 1e12)
        spice.report("spur_dbc", spur)
        spice.report("pfdcp_power_mw", power * 1e3)
        spice.report("window_fail_lock", float(lock_flags.any()))

        if label == "low":
            first = SETTLE + LOCK
            for k, (offset, figure) in enumerate(WINDOW_CASES):
                cycle = first + k * WINDOW_CYCLES
                seen = flags[cycle + 1:cycle + WINDOW_CYCLES + 1]
                # Report a clear flag only if no cycle raised it, and a raised one only if every cycle did
                value = float(seen.all()) if "300" in figure else float(seen.any())
                print(f"window: {offset * 1e12:+.0f} ps raised window_fail in {int(seen.sum())} of {len(seen)} cycles", flush=True)
                spice.report(figure, value)


def pump_mismatch(corner, ends):
    # Compare the up and down currents into a held vctrl at each end
    spice.run(corner, "mismatch", spice.deck(corner, "Pump currents", mismatch_deck("mismatch", corner.vdd)))
    both = spice.table(corner.folder / "runs" / "mismatch_both.dat")
    up = spice.table(corner.folder / "runs" / "mismatch_up.dat")
    for k, label in enumerate(ends):
        up_current = up["up_only"][k]
        down_current = up_current - both["net"][k]
        if not (up_current > 0 and down_current > 0):
            raise measure.MeasurementError(f"{label} end: up {up_current:.3g} A, down {down_current:.3g} A")
        mismatch = 100 * (up_current - down_current) / up_current
        print(f"pump: {label} end, up {up_current * 1e6:.2f} uA, down {down_current * 1e6:.2f} uA, "
              f"mismatch {mismatch:+.3f} %", flush=True)
        spice.report("mismatch_pct", abs(mismatch))


def main():
    corner = spice.corner()
    ends = {"low": 0.3, "high": corner.vdd - 0.3}
    print(f"pfdcp: corner {corner.name}, code {CODE}, vctrl held at {ends['low']:.2f} and {ends['high']:.2f} V", flush=True)

    pump_mismatch(corner, ends)
    kvco = oscillator_gain(corner)
    offsets = zero_charge_offsets(corner, ends)
    locked(corner, ends, offsets, kvco)


if __name__ == "__main__":
    main()
