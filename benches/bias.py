"""Bias cell bench"""

import numpy as np

from fintank import measure, spice

OUTPUTS = ("vco", "div", "drv", "pump")
PINS = {"vco": "ibias_vco", "div": "ibias_div", "drv": "ibias_drv", "pump": "icp_ref"}
BIASES = ("vbias_hi", "vbias_lo")
# Each varactor bias feeds two gate nodes through the core's 2 kohm rppd feeds. The cap_cmim
# squares stand for half the gate-node capacitance each, 1.2 pF on vbias_hi and 1.5 pF on vbias_lo.
GATE_FEED = "w=0.5u l=3.7u"
GATE_CAPACITOR = {"vbias_hi": "w=20u l=20u", "vbias_lo": "w=22.4u l=22.4u"}
PUSH_STEP = 0.06
FILTER_RESISTOR = "w=1u l=23.08u"
PRESET_GATE = "w=4u l=4.6u"
PRESET_CAPACITOR = "w=136.6u l=136.6u"
RAMP_NS = 20
PD_HIGH_NS = 300
PD_LOW_NS = 500
STOP_NS = 800
CURRENT_TOLERANCE = 0.05
PRESET_TOLERANCE = 0.01


def cell(pd):
    """The bias cell with every current output into a 4u/1u diode through an ammeter, and each
    varactor bias into its two gate feeds."""
    lines = [f"Xbias {pd} ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi "
             "vdda 0 bias"]
    for name in OUTPUTS:
        lines += [f"Vm_{name} {PINS[name]} load_{name} 0",
                  f"Xload_{name} load_{name} load_{name} 0 0 sg13_lv_nmos w=4u l=1u"]
    for bias in BIASES:
        for side in ("p", "n"):
            lines += [f"Xfeed_{bias}_{side} {bias} gate_{bias}_{side} 0 rppd {GATE_FEED} b=0",
                      f"Xgate_{bias}_{side} gate_{bias}_{side} 0 cap_cmim {GATE_CAPACITOR[bias]}"]
    return "\n".join(lines)


def operating_deck(vdd):
    """Currents, taps, biases and supply with pd low, the biases again at the supply less and more
    PUSH_STEP, then the supply current with pd high."""
    currents = "\n".join(f"let i_{name} = i(vm_{name})" for name in OUTPUTS)
    names = " ".join(f"i_{name}" for name in OUTPUTS)
    pushed = []
    for label, supply in (("low", vdd - PUSH_STEP), ("high", vdd + PUSH_STEP)):
        pushed += [f"alter vdda dc = {supply:.4f}", "op"]
        pushed += [f"let {bias}_{label} = v({bias})" for bias in BIASES]
        pushed.append("print " + " ".join(f"{bias}_{label}" for bias in BIASES))
    pushed.append(f"alter vdda dc = {vdd}")
    pushed = "\n".join(pushed)
    return f"""
Vdda vdda 0 {vdd}
Vpd pd 0 0
{cell("pd")}
* Loop filter resistor and preset load at their own sizes, measured at this corner
Vfilter filter_top 0 0.1
Xfilter filter_top 0 0 rppd {FILTER_RESISTOR} b=0
Vgate gate_top 0 0.1
Xgate gate_top 0 0 rppd {PRESET_GATE} b=0
Vcapacitor capacitor_top 0 dc 0 ac 1
Xcapacitor capacitor_top 0 cap_cmim {PRESET_CAPACITOR}
.control
op
{currents}
let r_filter = 0.1 / -i(vfilter)
let r_gate = 0.1 / -i(vgate)
let idd_on = -i(vdda)
let tap_lo = v(vtap_lo)
let tap_mid = v(vtap_mid)
let tap_hi = v(vtap_hi)
let vbias_hi = v(vbias_hi)
let vbias_lo = v(vbias_lo)
print {names} r_filter r_gate idd_on tap_lo tap_mid tap_hi vbias_hi vbias_lo
{pushed}
alter vpd dc = {vdd}
op
let idd_off = -i(vdda)
print idd_off
ac lin 1 1e6 1e6
let c_filter = imag(-i(vcapacitor)) / (2 * pi * 1e6)
print c_filter
.endc
"""


def startup_deck(vdd):
    """Supply ramp with pd low, then pd high and released, through a kit buffer."""
    edges = (f"0 0 {PD_HIGH_NS}n 0 {PD_HIGH_NS + 0.05}n {vdd} "
             f"{PD_LOW_NS}n {vdd} {PD_LOW_NS + 0.05}n 0")
    names = " ".join([f"i(vm_{name})" for name in OUTPUTS] + [f"v({bias})" for bias in BIASES])
    return f"""
Vdda vdda 0 pwl(0 0 {RAMP_NS}n {vdd})
Vcontrol_supply control_supply 0 {vdd}
Vpd_source pd_source 0 pwl({edges})
Xpd_buffer pd pd_source control_supply 0 sg13g2_buf_2
{cell("pd")}
.tran 0.1n {STOP_NS}n 0 0.1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat {names}
.endc
"""


def preset_deck(vdd):
    """The middle tap closing onto an empty filter capacitor through a preset gate of about 0.3 kohm,
    near the filter's middle-tap gate at slow.

    The ideal bench switch only times the closure. The gate's resistance is the rppd after it.
    """
    return f"""
Vdda vdda 0 {vdd}
Vpd pd 0 0
{cell("pd")}
Vclose close 0 pwl(0 0 10n 0 10.01n 1)
Sgate vtap_mid gate close 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Xgate gate filter 0 rppd {PRESET_GATE} b=0
Xfilter filter 0 cap_cmim {PRESET_CAPACITOR}
.ic v(filter)=0
.tran 0.1n 500n 0 0.1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.dat v(filter) v(vtap_mid)
.endc
"""


def settling_time(time, value, start, stop, tolerance, target=None):
    """Time after start until value stays within tolerance of its final value, the mean of the last
    tenth of [start, stop]. A trace still moving over that tenth has not settled and raises, and so
    does a final value more than a fifth of the tolerance from target, when one is given."""
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    tail = time >= stop - 0.1 * (stop - start)
    final = value[tail].mean()
    if final <= 0 or np.ptp(value[tail]) > tolerance * final / 5:
        raise spice.SimulationError(f"no settled value by {stop * 1e9:.0f} ns (final {final:.3g})")
    last = start
    for level in (final * (1 - tolerance), final * (1 + tolerance)):
        for rising in (True, False):
            edges = measure.crossings(time, value, level, rising)
            if len(edges):
                last = max(last, edges[-1])
    if abs(value[-1] - final) > tolerance * final:
        raise spice.SimulationError("value ends outside its settling band")
    if target is not None and abs(final - target) > tolerance * abs(target) / 5:
        raise spice.SimulationError(f"settles at {final:.4g}, not at its operating point {target:.4g}")
    return last - start


def push(low, centre, high, step):
    """Supply sensitivity in V/V from an output at the supply less step, at it and more step: the
    slope of the two halves with the larger magnitude, sign kept."""
    values = np.array([low, centre, high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"supply steps give {values}, not three finite values")
    if not step > 0:
        raise measure.MeasurementError(f"supply step {step} is not positive")
    slopes = np.diff(values) / step
    return slopes[np.argmax(np.abs(slopes))]


def main():
    corner = spice.corner()
    vdd = corner.vdd
    print(f"bias: corner {corner.name}, vdda {vdd} V, {corner.temp} C", flush=True)

    print("bias: operating point with pd low and high", flush=True)
    names = [f"i_{name}" for name in OUTPUTS] + ["r_filter", "r_gate", "idd_on", "tap_lo", "tap_mid", "tap_hi",
                                                 "idd_off", "c_filter"]
    names += list(BIASES) + [f"{bias}_{label}" for bias in BIASES for label in ("low", "high")]
    found = spice.measures(spice.run(corner, "operating", spice.deck(corner, "Bias operating point",
                                                                      operating_deck(vdd))), names)
    print(f"bias: filter rppd measures {found['r_filter'] / 1e3:.3f} kohm", flush=True)
    pushes = {bias: push(found[f"{bias}_low"], found[bias], found[f"{bias}_high"], PUSH_STEP) for bias in BIASES}
    for bias in BIASES:
        print(f"bias: {bias} {found[bias]:.4f} V, {found[f'{bias}_low']:.4f} V at {vdd - PUSH_STEP:.2f} V and "
              f"{found[f'{bias}_high']:.4f} V at {vdd + PUSH_STEP:.2f} V", flush=True)

    print(f"bias: start-up from a {RAMP_NS} ns supply ramp and from pd falling", flush=True)
    spice.run(corner, "startup", spice.deck(corner, "Bias start-up", startup_deck(vdd)))
    data = spice.table(corner.folder / "runs" / "startup.dat")
    time = data["time"]
    traces = {PINS[name]: (data[f"i(vm_{name})"], found[f"i_{name}"]) for name in OUTPUTS}
    traces.update({bias: (data[f"v({bias})"], found[bias]) for bias in BIASES})
    times = []
    for label, start, stop in (("ramp", 0.0, PD_HIGH_NS), ("pd", PD_LOW_NS + 0.05, STOP_NS)):
        for pin, (trace, target) in traces.items():
            settled = settling_time(time, trace, start * 1e-9, stop * 1e-9, CURRENT_TOLERANCE, target)
            times.append(settled)
            print(f"bias: {pin} settles {settled * 1e9:.1f} ns after the {label} start", flush=True)
    powered_down = (time > (PD_HIGH_NS + 100) * 1e-9) & (time < PD_LOW_NS * 1e-9)
    for name in OUTPUTS:
        left = np.max(np.abs(data[f"i(vm_{name})"][powered_down]))
        if left > 1e-6:
            raise spice.SimulationError(f"{PINS[name]} still carries {left * 1e6:.2f} uA with pd high")

    print(f"bias: middle tap into a {found['r_gate'] / 1e3:.2f} kohm gate and "
          f"{found['c_filter'] * 1e12:.1f} pF of filter capacitor", flush=True)
    spice.run(corner, "preset", spice.deck(corner, "Bias ladder preset", preset_deck(vdd)))
    preset = spice.table(corner.folder / "runs" / "preset.dat")
    preset_time = settling_time(preset["time"], preset["v(filter)"], 10.01e-9, 500e-9, PRESET_TOLERANCE)

    for name in OUTPUTS:
        label = "icp_ref_ua" if name == "pump" else f"ibias_{name}_ua"
        spice.report(label, found[f"i_{name}"] * 1e6)
    spice.report("icp_r_v", found["i_pump"] * found["r_filter"])
    spice.report("vtap_lo_v", found["tap_lo"])
    spice.report("vtap_mid_v", found["tap_mid"])
    spice.report("vtap_hi_v", found["tap_hi"])
    for bias in BIASES:
        spice.report(f"{bias}_v", found[bias])
        spice.report(f"{bias}_push_v_per_v", pushes[bias])
    spice.report("bias_power_mw", found["idd_on"] * vdd * 1e3)
    spice.report("pd_current_ua", found["idd_off"] * 1e6)
    spice.report("startup_ns", max(times) * 1e9)
    spice.report("preset_settle_ns", preset_time * 1e9)


if __name__ == "__main__":
    main()
