"""Divider chain bench"""

import re

import numpy as np

from fintank import divider, measure, spice

RATIO = 32
TYPICAL_INPUT = 6.4e9
MAX_INPUT = 8.9e9
SOURCE_OHMS = 150
STEPS_PER_CYCLE = 50
# The chain divides steadily from 3 ns after power-up, and its duty, phases and powers read from 4 ns
# match those read from 8 ns
SETTLE = 4e-9
PERIODS = 5
OSCILLATOR_STOP = 8e-9
OSCILLATOR_WINDOWS = ((4e-9, 6e-9), (6e-9, 8e-9))
KICK = "Ikick tank_p tank_n pwl(0 0 10p 1m 60p 1m 70p 0)"
TSPC_PHASE = 100e-12
TSPC_EDGE = 40e-12
# The TSPC alone divides by 16 from its second output edge, at 4 ns at slow
TSPC_SETTLE = 2e-9
START_CLOCK = 3.2e9
START_STATES = 5
START_SEEDS = range(1, START_STATES + 1)
START_STEPS = 25
# fb carries the phase detector's two flip-flop pins as their estimated capacitance, over the top level's
# 20 fF wire. The flip-flops themselves took 40 % of a chain run's CPU time. Without them the TSPC's power
# moved by 0.15 % at most and every other figure by less, with fb's edges 2 ps later.
PIN_ESTIMATE = """
Cwire_fb fb 0 20f
Cpins fb 0 5f
"""
# Tie every node to ground through 1 Tohm. With the clock held still, some TSPC nodes float and the
# operating point fails to converge (slow process at -40 C). 1 pA is far below the devices' own leakage.
OPTIONS = ".options rshunt=1e12"
TSPC_NODES = [f"stage{k}_{node}" for k in range(1, 5) for node in ("p", "a", "b", "n", "q", "hold")] + ["out"]
TSPC_INPUTS = ["v(clock)", "v(xtspc.stage1_q)", "v(xtspc.stage2_q)", "v(xtspc.stage3_q)"]
OWN_CELLS = ("div2_cml", "cml2cmos", "div16_tspc", "bias")
LOAD_CELLS = ("coil", "vco_core", "out_driver")


def stubs(netlist, names):
    """Cells among names whose subcircuit in the netlist holds no device."""
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends", netlist)
        if not match:
            raise spice.SimulationError(f"cell {name} is missing from the netlist")
        body = [line.strip() for line in match[1].splitlines()[1:]]
        if not any(line and line[0].lower() in "xcrlmqd" for line in body):
            found.append(name)
    return found


def bias(vdd, receivers):
    # The bias cell has its own source, so that no block's power includes it
    return f"Vbias vdd_bias 0 {vdd}\n" + spice.bias_cell("vdd_bias", receivers)


def chain(vdd, inputs=("inp", "inn")):
    """Divider, converter and TSPC, each on its own supply, with the phase detector's pins estimated on fb.
    The divider takes its current on net ibias, which the caller's bias cell drives."""
    positive, negative = inputs
    return f"""
Vdivider vdd_divider 0 {vdd}
Vconvert vdd_convert 0 {vdd}
Vtspc vdd_tspc 0 {vdd}
Xdivider {positive} {negative} divided_p divided_n ibias vdd_divider 0 div2_cml
Xconvert divided_p divided_n clock vdd_convert 0 cml2cmos
Xtspc clock fb vdd_tspc 0 div16_tspc
{PIN_ESTIMATE}
"""


def oscillator_deck(name, vdd):
    """The real oscillator in band 7 at vctrl = vdd - 0.3 V, loaded by the chain and the output driver."""
    step = 1 / (MAX_INPUT * STEPS_PER_CYCLE)
    return f"""
Vdda vdda 0 {vdd}
* Band 7 at the top of the control range
Vband band 0 {vdd}
Vcontrol vctrl_source 0 {vdd - 0.3:.4f}
Rcontrol vctrl_source vctrl 100
Xcoil tank_p tank_n vdda coil
Xcore tank_p tank_n vctrl band band band ibias_core vbias_hi vbias_lo vdda 0 vco_core
{bias(vdd, {"ibias_vco": "ibias_core", "ibias_div": "ibias", "ibias_drv": "ibias_driver", "vbias_hi": "vbias_hi", "vbias_lo": "vbias_lo"})}
* Tank wiring to the divider and driver, as estimated for the top level
Cwire_p tank_p 0 20f
Cwire_n tank_n 0 20f
{chain(vdd, ("tank_p", "tank_n"))}
Vload vdd_load 0 {vdd}
Xdriver tank_p tank_n clk_p clk_n ibias_driver vdd_load 0 out_driver
* The driver's load, 150 fF a side
Cclk_p clk_p 0 150f
Cclk_n clk_n 0 150f
{KICK}
.tran {step:.4g} {OSCILLATOR_STOP:.4g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(tank_p) v(tank_n)
.endc
"""


def chain_deck(name, vdd, frequency, peak):
    """The chain driven from a tank-like differential sine, peak a side, at the tank's common mode."""
    step = 1 / (frequency * STEPS_PER_CYCLE)
    stop = SETTLE + PERIODS * RATIO / frequency
    return f"""
Vtank tank 0 {vdd}
Vsource_p source_p tank sin(0 {peak:.5g} {frequency:.6g})
Vsource_n source_n tank sin(0 {-peak:.5g} {frequency:.6g})
Rsource_p source_p inp {SOURCE_OHMS}
Rsource_n source_n inn {SOURCE_OHMS}
{bias(vdd, {"ibias_div": "ibias"})}
{chain(vdd)}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(inp) v(inn) {" ".join(TSPC_INPUTS)} v(fb) i(vdivider) i(vconvert) i(vtspc)
.endc
"""


def input_deck(vdd):
    """Small-signal current into each input at the bias point, driven differentially at 6.4 GHz."""
    lets = []
    for side, node in (("p", "inp"), ("n", "inn")):
        for part in ("real", "imag"):
            lets += [f"let current_{side}_{part} = {part}(-i(vsource_{side}))",
                     f"let voltage_{side}_{part} = {part}(v({node}))"]
    names = [line.split()[1] for line in lets]
    nl = "\n"
    body = f"""
Vsource_p inp 0 dc {vdd} ac 0.5
Vsource_n inn 0 dc {vdd} ac 0.5 180
Vdivider vdd_divider 0 {vdd}
Vconvert vdd_convert 0 {vdd}
{bias(vdd, {"ibias_div": "ibias"})}
Xdivider inp inn divided_p divided_n ibias vdd_divider 0 div2_cml
Xconvert divided_p divided_n clock vdd_convert 0 cml2cmos
.control
ac lin 1 {TYPICAL_INPUT:.6g} {TYPICAL_INPUT:.6g}
{nl.join(lets)}
{nl.join(f"print {name}" for name in names)}
.endc
"""
    return body, names


def tspc_deck(name, vdd, high, low, stop, states=None, steps=STEPS_PER_CYCLE):
    """The TSPC alone, clocked from a pulse through 100 ohm, optionally from given node voltages."""
    period = high + low
    step = period / steps
    start = ""
    if states is not None:
        start = ".ic " + " ".join(f"v(xtspc.{node})={value:.4f}" for node, value in states.items())
    # A linear edge crosses half the supply halfway, so each flat top is one edge shorter than its phase
    return f"""
Vtspc vdd_tspc 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 {TSPC_EDGE:.4g} {TSPC_EDGE:.4g} {high - TSPC_EDGE:.4g} {period:.4g})
Rclock clock_source clock 100
Xtspc clock fb vdd_tspc 0 div16_tspc
{PIN_ESTIMATE}
{start}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}{" uic" if states is not None else ""}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(clock) v(fb)
.endc
"""


def simulate(corner, name, title, body):
    spice.run(corner, name, spice.deck(corner, title, OPTIONS + "\n" + body))
    return spice.table(corner.folder / "runs" / f"{name}.dat")


def oscillator(corner):
    data = simulate(corner, "oscillator", "Oscillator in band 7 loaded by the divider chain", oscillator_deck("oscillator", corner.vdd))
    time, differential = data["time"], data["v(tank_p)"] - data["v(tank_n)"]
    found = []
    for start, stop in OSCILLATOR_WINDOWS:
        inside = (time >= start) & (time <= stop)
        found.append((measure.frequency(time[inside], differential[inside]),
                      measure.amplitude(time[inside], differential[inside])))
    (early_frequency, early_swing), (frequency, swing) = found
    if abs(swing - early_swing) > 0.05 * swing or abs(frequency - early_frequency) > 0.005 * frequency:
        raise spice.SimulationError(f"oscillator still settling: {early_swing:.3f} then {swing:.3f} V, "
                                    f"{early_frequency / 1e9:.4f} then {frequency / 1e9:.4f} GHz")
    return frequency, swing


def chain_run(corner, name, frequency, peak):
    """Division, duty cycle of the converter, shortest phase at the TSPC inputs and block powers.

    A TSPC input that stops toggling has no phases; that is allowed only in a run that fails to divide,
    which the division figure already reports.
    """
    data = simulate(corner, name, f"Divider chain at {frequency / 1e9:.3f} GHz", chain_deck(name, corner.vdd, frequency, peak))
    time = data["time"]
    after = time >= SETTLE
    level = corner.vdd / 2
    inputs = measure.crossings(time[after], data["v(inp)"][after] - data["v(inn)"][after], 0.0)
    outputs = measure.crossings(time[after], data["v(fb)"][after], level)
    divides = divider.divides(inputs, outputs, RATIO)
    shortest = []
    for node in TSPC_INPUTS:
        try:
            shortest.append(np.concatenate(divider.phases(time, data[node], level, start=SETTLE)).min())
        except measure.MeasurementError:
            if divides:
                raise
    if not shortest:
        raise measure.MeasurementError(f"{name}: no TSPC input toggles")
    return {
        "time": time,
        "clock": data["v(clock)"],
        "divides": divides,
        "min_phase": min(shortest),
        "power": {block: measure.supply_power(time, data[f"i(v{block})"], corner.vdd, SETTLE, time[-1])
                  for block in ("divider", "convert", "tspc")},
    }


def duties(run, vdd):
    return divider.duty_cycles(run["time"], run["clock"], vdd / 2, start=SETTLE)


def input_capacitance(corner):
    body, names = input_deck(corner.vdd)
    log = spice.run(corner, "input", spice.deck(corner, "Divider input admittance", body))
    values = spice.measures(log, names)
    sides = []
    for side in ("p", "n"):
        current = complex(values[f"current_{side}_real"], values[f"current_{side}_imag"])
        voltage = complex(values[f"voltage_{side}_real"], values[f"voltage_{side}_imag"])
        sides.append(divider.capacitance(TYPICAL_INPUT, current, voltage))
    return max(sides)


def tspc_division(corner, name, high, low, settle, periods, states=None, steps=STEPS_PER_CYCLE):
    stop = settle + periods * 16 * (high + low)
    data = simulate(corner, name, "TSPC divider alone", tspc_deck(name, corner.vdd, high, low, stop, states, steps))
    time = data["time"]
    after = time >= settle
    level = corner.vdd / 2
    clocks = measure.crossings(time[after], data["v(clock)"][after], level)
    outputs = measure.crossings(time[after], data["v(fb)"][after], level)
    shortest = np.concatenate(divider.phases(time, data["v(clock)"], level, start=settle)).min()
    return divider.divides(clocks, outputs, 16), shortest


def main():
    corner = spice.corner()
    vdd = corner.vdd
    print(f"divider: corner {corner.name}, {vdd} V, {corner.temp} C", flush=True)

    # Refuse stub cells
    netlist = corner.netlist.read_text()
    missing = stubs(netlist, OWN_CELLS + LOAD_CELLS)
    if missing:
        raise spice.SimulationError(f"stub cells {', '.join(missing)}: the tank swing can't be measured")

    # Measure the tank
    print("divider: oscillator in band 7 at vctrl = vdd - 0.3 V with the chain and driver as its load", flush=True)
    frequency, swing = oscillator(corner)
    peak = swing / 4
    print(f"divider: tank at {frequency / 1e9:.4f} GHz with {swing:.3f} V differential peak; "
          f"driving {peak:.4f} V a side, half the tank's swing", flush=True)

    # Run the chain from half the swing
    runs = {}
    for label, input_frequency in (("tank", frequency), ("max", MAX_INPUT), ("typical", TYPICAL_INPUT)):
        print(f"divider: chain at {input_frequency / 1e9:.3f} GHz", flush=True)
        runs[label] = chain_run(corner, f"chain_{label}", input_frequency, peak)

    # Read the input capacitance
    print("divider: input admittance at 6.4 GHz", flush=True)
    capacitance = input_capacitance(corner)

    # Clock the TSPC alone with short phases
    print(f"divider: TSPC alone with {TSPC_PHASE * 1e12:.0f} ps phases", flush=True)
    fast_division, test_phase = tspc_division(corner, "tspc_phase", TSPC_PHASE, TSPC_PHASE, TSPC_SETTLE, PERIODS)

    # Start the TSPC from random states
    starts = []
    for seed in START_SEEDS:
        generator = np.random.default_rng(seed)
        states = {node: generator.uniform(0, vdd) for node in TSPC_NODES}
        print(f"divider: TSPC from random power-up state {seed} of {START_STATES}", flush=True)
        started, _ = tspc_division(corner, f"tspc_start_{seed}", 0.5 / START_CLOCK, 0.5 / START_CLOCK, 5e-9,
                                   PERIODS, states, START_STEPS)
        starts.append(started)

    # Report
    tank_duties, typical_duties = duties(runs["tank"], vdd), duties(runs["typical"], vdd)
    spice.report("tank_frequency_ghz", frequency / 1e9)
    spice.report("tank_swing_v", swing)
    spice.report("divides_half_swing", int(runs["tank"]["divides"]))
    spice.report("divides_max", int(runs["max"]["divides"]))
    spice.report("divides_typical", int(runs["typical"]["divides"]))
    spice.report("duty_pct", float(np.mean(tank_duties)))
    spice.report("duty_error_pct", divider.worst_distance(np.concatenate([tank_duties, typical_duties]), 50))
    spice.report("tspc_min_phase_ps", min(run["min_phase"] for run in runs.values()) * 1e12)
    spice.report("input_cap_ff", capacitance * 1e15)
    power = runs["typical"]["power"]
    spice.report("div2_power_mw", power["divider"] * 1e3)
    spice.report("cml2cmos_power_mw", power["convert"] * 1e3)
    spice.report("tspc_power_mw", power["tspc"] * 1e3)
    spice.report("tspc_divides_100ps", int(fast_division))
    spice.report("tspc_test_phase_ps", test_phase * 1e12)
    spice.report("tspc_starts", int(all(starts)))


if __name__ == "__main__":
    main()
