"""Bias cell bench"""

import numpy as np

from fintank import measure, spice

OUTPUTS = ("vco", "div", "drv", "pump")
PINS = {"vco": "ibias_vco", "div": "ibias_div", "drv": "ibias_drv", "pump": "icp_ref"}
FILTER_RESISTOR = "w=1u l=23.08u"
PRESET_GATE = "w=4u l=4.6u"
PRESET_CAPACITOR = "w=136.6u l=136.6u"
RAMP_NS = 20
PD_HIGH_NS = 300
PD_LOW_NS = 500
STOP_NS = 800
CURRENT_TOLERANCE = 0.05
PRESET_TOLERANCE = 0.01
# Varactor gate biases, each into the core's two 2 kohm feeds and gate nodes of about 1.1 and 1.0 pF
VOLTAGES = ("vbias_hi", "vbias_lo")
GATE_NODE = {"vbias_hi": "w=26u l=26u", "vbias_lo": "w=27u l=27u"}
PUSH_V = 0.06


def cell(pd):
    """The bias cell with every output into a 4u/1u diode through an ammeter."""
    lines = [f"Xbias {pd} ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias"]
    for name in OUTPUTS:
        lines += [f"Vm_{name} {PINS[name]} load_{name} 0",
                  f"Xload_{name} load_{name} load_{name} 0 0 sg13_lv_nmos w=4u l=1u"]
    for pin in VOLTAGES:
        for side in ("p", "n"):
            lines += [f"Xfeed_{pin}_{side} {pin} gate_{pin}_{side} 0 rppd w=0.5u l=3.7u b=0",
                      f"Xgate_{pin}_{side} gate_{pin}_{side} 0 cap_cmim {GATE_NODE[pin]}"]
    return "\n".join(lines)


def operating_deck(vdd):
    """Currents, taps and supply with pd low, then the supply current with pd high."""
    currents = "\n".join(f"let i_{name} = i(vm_{name})" for name in OUTPUTS)
    names = " ".join(f"i_{name}" for name in OUTPUTS)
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
let hi = v(vbias_hi)
let lo = v(vbias_lo)
print {names} r_filter r_gate idd_on tap_lo tap_mid tap_hi hi lo
alter vdda dc = {vdd - PUSH_V:.4f}
op
let hi_low = v(vbias_hi)
let lo_low = v(vbias_lo)
print hi_low lo_low
alter vdda dc = {vdd + PUSH_V:.4f}
op
let hi_high = v(vbias_hi)
let lo_high = v(vbias_lo)
print hi_high lo_high
alter vdda dc = {vdd}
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
    names = " ".join([f"i(vm_{name})" for name in OUTPUTS] + [f"v({pin})" for pin in VOLTAGES])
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


def settling_time(time, value, start, stop, tolerance):
    """Time after start until value stays within tolerance of its final value, the mean of the last
    tenth of [start, stop]. A trace still moving over that tenth has not settled and raises."""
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
    return last - start


def main():
    corner = spice.corner()
    vdd = corner.vdd
    print(f"bias: corner {corner.name}, vdda {vdd} V, {corner.temp} C", flush=True)

    print("bias: operating point with pd low and high", flush=True)
    names = [f"i_{name}" for name in OUTPUTS] + ["r_filter", "r_gate", "idd_on", "tap_lo", "tap_mid", "tap_hi",
                                                 "hi", "lo", "hi_low", "lo_low", "hi_high", "lo_high", "idd_off",
                                                 "c_filter"]
    found = spice.measures(spice.run(corner, "operating", spice.deck(corner, "Bias operating point",
                                                                      operating_deck(vdd))), names)
    print(f"bias: filter rppd measures {found['r_filter'] / 1e3:.3f} kohm", flush=True)

    print(f"bias: start-up from a {RAMP_NS} ns supply ramp and from pd falling", flush=True)
    spice.run(corner, "startup", spice.deck(corner, "Bias start-up", startup_deck(vdd)))
    data = spice.table(corner.folder / "runs" / "startup.dat")
    time = data["time"]
    times = []
    for label, start, stop in (("ramp", 0.0, PD_HIGH_NS), ("pd", PD_LOW_NS + 0.05, STOP_NS)):
        for name in OUTPUTS:
            settled = settling_time(time, data[f"i(vm_{name})"], start * 1e-9, stop * 1e-9, CURRENT_TOLERANCE)
            times.append(settled)
            print(f"bias: {PINS[name]} settles {settled * 1e9:.1f} ns after the {label} start", flush=True)
        for pin in VOLTAGES:
            settled = settling_time(time, data[f"v({pin})"], start * 1e-9, stop * 1e-9, CURRENT_TOLERANCE)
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
    spice.report("vbias_hi_v", found["hi"])
    spice.report("vbias_lo_v", found["lo"])
    for side in ("hi", "lo"):
        push = (found[f"{side}_high"] - found[f"{side}_low"]) / (2 * PUSH_V)
        print(f"bias: vbias_{side} reads {found[f'{side}_low']:.4f} and {found[f'{side}_high']:.4f} V at vdda "
              f"{vdd - PUSH_V:.2f} and {vdd + PUSH_V:.2f} V", flush=True)
        spice.report(f"vbias_{side}_push_v_per_v", abs(push))
    spice.report("bias_power_mw", found["idd_on"] * vdd * 1e3)
    spice.report("pd_current_ua", found["idd_off"] * 1e6)
    spice.report("startup_ns", max(times) * 1e9)
    spice.report("preset_settle_ns", preset_time * 1e9)


if __name__ == "__main__":
    main()
