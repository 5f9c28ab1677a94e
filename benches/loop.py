"""Closed-loop lock bench"""

import argparse
import csv
import importlib
import math
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import replace

import numpy as np

from fintank import fit, loop, measure, spice

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
RATIO = 32
TARGET = RATIO * REFERENCE

# Time steps: 50 a tank cycle on transistors, 10 ps with the fitted oscillator
# The settling run keeps its maximum step near the edges, so the step bounds how finely the PFD
# and pump pulses are resolved. 10 ps is a fifth of the lock window.
STEP = 1 / (50 * TARGET)
SETTLING_STEP = 10e-12

# Start-up allowance before the pump is enabled, and the open-loop runs
START = 6e-9
BAND_STOP = 7e-9
FREQUENCY_WINDOW = 4e-9
SLOPE_STEP = 0.15

# Closed runs
START_OFFSET = 300e-12
SETTLING_CYCLES = 100
FULL_CYCLES = SETTLING_CYCLES

# Time limit of the full form's closed run, which runs past the 40 minutes allowed to every other run
FULL_MINUTES = 150
CHECK_OFFSET = 100e-12
CHECK_CYCLES = 10

# Reference cycles that the pump runs into the held vctrl before a check run is released
# The reference starts on fb's first edge, so that the PFD's first pulse is a regular one. A first
# pulse of nanoseconds took the pump six cycles to recover from (doc/failures/check-runs-pump-start-up-transient.md).
HOLD_CYCLES = 2

# Time simulated past the last compared reference edge, enough for its fb edge
CHECK_TAIL = 0.5e-9

# vctrl capacitance: a held step, integrated over a window that takes in most of the varactor's
# response through its gate feeds
CAPACITANCE_STEP = 50e-3
CAPACITANCE_AT = 10e-9
CAPACITANCE_WINDOW = 5e-9

# Lock criterion
WINDOW = 50e-12
LAST = 20

TOP = spice.ROOT / "circuits" / "pll_top.sp"
BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"
CHAIN = ("coil", "vco_core", "div2_cml", "cml2cmos", "div16_tspc")
TANK = ["v(xdut.tankp)", "v(xdut.tankn)"]
DIVIDER = ["v(xdut.div2p)", "v(xdut.div2n)", "v(xdut.div2_clk)"] + [f"v(xdut.xdiv16.stage{k}_q)" for k in range(1, 5)]
ZERO = "v(xdut.xfilter.zero)"
# The fitted oscillator's quadrature state, whose rising zero crossing makes each fb rising edge
FITTED_PHASE = "v(xdut.xvco.x)"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default=os.environ.get("FINTANK_BEHAVIOURAL", ""),
                        help="blocks to replace by their behavioural stand-ins, as a comma-separated list of "
                             "block names, 'all', and '-name' to keep one on transistors (default: "
                             "$FINTANK_BEHAVIOURAL, else none)")
    parser.add_argument("--form", choices=("two-run", "full"), default=os.environ.get("FINTANK_LOOP_FORM", "two-run"),
                        help="two-run: settling run with the fitted oscillator and dividers, then ten cycles on "
                             "transistors in lock; full: the whole loop settles on transistors (default: "
                             "$FINTANK_LOOP_FORM, else two-run)")
    options = parser.parse_args()

    # Check the environment's value too, since argparse leaves defaults unchecked
    if options.form not in ("two-run", "full"):
        parser.error(f"unknown form {options.form!r}")
    return options


def netlist(corner, replacements, name):
    """Files to include for the top level with some blocks replaced, as {block: subcircuit and parameters}."""
    if not replacements:
        return [TOP]
    path = corner.folder / f"pll_top_{name}.sp"
    path.write_text(loop.swap_blocks(TOP.read_text(), replacements))
    return [path] + [BEHAVIOURAL / f"{block}.sp" for block in sorted(replacements)]


def body(band, code, vctrl, ref_delay, enable_at, stop, vectors, name, step=STEP, enabled=False,
         zero=None, idle=False):
    """Loop deck around pll_top. vctrl is held and the pump stays off until enable_at (for ever when None).
    With enabled set, the pump is on from the start and only the hold ends at enable_at. zero, when given,
    is the R-C1 node's voltage at the start; otherwise the operating point puts it at vctrl. With idle, the
    operating point has the PFD's flip-flops reset, so the pump starts with neither branch on."""
    levels = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    levels.update({f"cp_code{bit}": code >> bit & 1 for bit in range(4)})
    levels.update(preset0=0, preset1=0, pd=0)
    controls = "\n".join(f"r{pin} {pin} {'control' if level else '0'} 1k" for pin, level in levels.items())
    if enable_at is None:
        enable = "vcp_en cp_en_source 0 0"
        hold = "vhold_control hold_control 0 1"
    else:
        enable = f"vcp_en cp_en_source 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {{vdd}})"
        hold = f"vhold_control hold_control 0 pwl(0 1 {enable_at:.6e} 1 {enable_at + 10e-12:.6e} 0)"
    if enabled:
        enable = "vcp_en cp_en_source 0 {vdd}"
    high = PERIOD / 2 - 40e-12
    reference = f"pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {high:.6e} {PERIOD:.6e})"
    held = f"{vctrl:.6f}"
    ports = ("ref clk_p clk_n fb window_fail band0 band1 band2 cp_code0 cp_code1 cp_code2 cp_code3 "
             "cp_en preset0 preset1 pd vdda vddd 0")
    initial = [] if zero is None else [f"v(xdut.xfilter.zero)={zero:.6f}"]
    initial += ["v(xdut.xpfd.qup)=0", "v(xdut.xpfd.qdn)=0"] if idle else []
    initial = f".ic {' '.join(initial)}" if initial else ""
    return f"""
* Supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vcontrol control 0 {{vdd}}

* Reference through a kit buffer
vref ref_source 0 {reference}
xref_buffer ref ref_source control 0 sg13g2_buf_4

* Static controls through their driver resistance
{controls}
{enable}
rcp_en cp_en_source cp_en 1k

xdut {ports} pll_top

* Loads: 150 fF pads on the clock, and the controller's flop inputs, estimated at 5 fF
cclk_p clk_p 0 150f
cclk_n clk_n 0 150f
cfb fb 0 5f
cwindow_fail window_fail 0 5f

* Kick one side of the tank, as noise would, so that a symmetric core starts
ikick 0 xdut.tankp pulse(0 0.5m 100p 10p 10p 30p 1)

* Hold vctrl until the pump is enabled
* An .ic alone lets vctrl float while the pump is off, and the disabled pump still dumps the
* charge of its source and sink nodes onto vctrl at every PFD pulse.
vhold hold_source 0 {held}
{hold}
* A smooth 1 S conductance, because a hysteresis switch stalls the first time step here
bhold hold_source xdut.vctrl i = v(hold_source,xdut.vctrl)*v(hold_control)
{initial}

* Tie every node to ground, for the TSPC's floating nodes
* Without the ties the operating point fails on changes as small as 0.2 mV in the held vctrl.
{spice.TSPC_TIES}
.tran 1p {stop:.6e} 0 {step:.6e}
.control
save {' '.join(vectors)}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(vectors)}
.endc
"""


def loop_deck(corner, includes, name, **settings):
    return spice.deck(corner, f"Loop bench {name}", body(name=name, **settings), includes)


def simulate(corner, includes, name, minutes=40, **settings):
    spice.run(corner, name, loop_deck(corner, includes, name, **settings), minutes=minutes)
    return spice.table(corner.folder / "runs" / f"{name}.dat")


def tank_difference(data):
    return data[TANK[0]] - data[TANK[1]]


def tank_frequency(data):
    """Tank frequency over the same window of every open-loop run, since the varactor bias still
    moves a little after start-up."""
    time, difference = data["time"], tank_difference(data)
    kept = time <= BAND_STOP
    return measure.frequency(time[kept], difference[kept], 0.0, start=BAND_STOP - FREQUENCY_WINDOW)


def step_charge(time, current, tank):
    """Charge that a held vctrl source delivers for its step at CAPACITANCE_AT, beyond the steady
    current before it, integrated over whole tank cycles, since the tank drives a ripple current
    through the hold that is far larger than the step's."""
    crossings = measure.crossings(time, tank, 0.0)
    before = crossings[(crossings > CAPACITANCE_AT - 2.5e-9) & (crossings < CAPACITANCE_AT)]
    if len(before) >= 10:
        start = before[-1]
        after = crossings[crossings > start]
        stop = after[np.argmin(np.abs(after - start - CAPACITANCE_WINDOW))]
        first = before[0]
    else:
        first, start, stop = CAPACITANCE_AT - 2.5e-9, CAPACITANCE_AT, CAPACITANCE_AT + CAPACITANCE_WINDOW
    steady = measure.cycle_means(time, current, [first, start])[0]
    stepped = measure.cycle_means(time, current, [start, stop])[0]
    return (stepped - steady) * (stop - start)


def core_capacitance(corner, setup):
    """The oscillator's load on vctrl over the capacitance window, from the core, coil and tank loads
    alone with vctrl held by a source that steps. The rest of the loop takes no part in it, so the
    divider chain, detector and pump are left out, and the deck's own vctrl wire is taken off."""
    model = importlib.import_module("benches.model")
    oscillator = model.oscillator(setup["band"], corner.vdd)
    wire = loop.grounded_capacitance(oscillator, "vctrl")
    vctrl, stop = setup["locking"], CAPACITANCE_AT + CAPACITANCE_WINDOW + 0.5e-9
    held = (f"pwl(0 {vctrl:.6f} {CAPACITANCE_AT:.6e} {vctrl:.6f} {CAPACITANCE_AT + 50e-12:.6e} "
            f"{vctrl + CAPACITANCE_STEP:.6f})")
    body = f"""
{oscillator}
Vhold vctrl 0 {held}
.tran 1p {stop:.6e} 0 {STEP:.6e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata capacitance.dat i(vhold) v(tankp) v(tankn)
.endc
"""
    spice.run(corner, "capacitance", spice.deck(corner, "Oscillator load on vctrl, held step", body))
    data = spice.table(corner.folder / "runs" / "capacitance.dat")
    charge = step_charge(data["time"], -data["i(vhold)"], data["v(tankp)"] - data["v(tankn)"])
    return charge / CAPACITANCE_STEP - wire, wire


def edges(data, name, level):
    return measure.crossings(data["time"], data[name], level)


def placement(fb_edges, ref_edges, offset, earliest):
    """Reference timing that puts a reference edge offset ahead of the first fb edge after earliest.
    ref_edges come from a run whose pulse source started at 1 ns. Returns the first compared edge,
    the pulse delay, and the time at which the pump is enabled, half a period before that edge."""
    fb_first = fb_edges[fb_edges >= earliest][0]
    first = fb_first - offset
    ref_delay = (first - (ref_edges[0] - 1e-9)) % PERIOD
    if ref_delay < 0.5e-9:
        ref_delay += PERIOD
    return first, ref_delay, first - PERIOD / 2


def choose_band(corner, includes):
    """Band nearest the target at the middle tap, and its frequency in the loop as built.
    The search runs the oscillator with its tank loads alone, two bands at a time, since the divider
    chain and the rest of the loop move a band by a few MHz and cost ten times as much a run."""
    model = importlib.import_module("benches.model")
    middle = corner.vdd / 2
    print(f"Measuring bands at vctrl {middle:.3f} V, held, oscillator and tank loads alone", flush=True)

    def frequencies_of(bands):
        jobs = [(f"search_band{band}", spice.deck(corner, f"Band {band} at the middle tap",
                                                   model.curve_deck(f"search_band{band}", band, corner.vdd, middle)))
                for band in bands]
        spice.run_many(corner, jobs, minutes=40)
        found = [model.tank_frequency(spice.table(corner.folder / "runs" / f"{name}.dat")) for name, _ in jobs]
        for band, frequency in zip(bands, found):
            print(f"  run search_band{band}: {frequency / 1e9:.4f} GHz", flush=True)
        return found

    band, _ = loop.paired_band_search(frequencies_of, TARGET)

    # Measure the chosen band in the loop as built, pump off
    data = simulate(corner, includes, f"band{band}", band=band, code=0, vctrl=middle, ref_delay=1e-9, enable_at=None,
                    stop=BAND_STOP, vectors=TANK)
    frequency = tank_frequency(data)
    print(f"  run band{band}: {frequency / 1e9:.4f} GHz in the whole loop", flush=True)
    return band, frequency


def characterise(corner, includes, band, f_middle):
    """Pump code, preset and fb phase in the chosen band from open-loop runs of the loop as built, vctrl held."""
    middle = corner.vdd / 2

    # Second point in the chosen band for the gain and a first preset
    second = middle + (SLOPE_STEP if f_middle < TARGET else -SLOPE_STEP)
    data = simulate(corner, includes, "slope", band=band, code=0, vctrl=second, ref_delay=1e-9, enable_at=None,
                    stop=BAND_STOP, vectors=TANK)
    f_second = tank_frequency(data)
    preset, kvco = loop.lock_voltage(middle, f_middle, second, f_second, TARGET, 0.3, corner.vdd - 0.3)
    code = loop.pump_code(kvco)
    print(f"Band {band} chosen: {f_middle / 1e9:.4f} GHz at {middle:.3f} V (run band{band}), "
          f"{f_second / 1e9:.4f} GHz at {second:.3f} V (run slope)", flush=True)
    print(f"Gain {kvco / 1e6:.0f} MHz/V gives pump code {code} ({loop.pump_current(code) * 1e6:.0f} uA); "
          f"vctrl preset to {preset:.4f} V", flush=True)

    # Third point at the preset, with the fb phase
    stop = START + PERIOD / 2 + START_OFFSET + PERIOD + 1e-9
    data = simulate(corner, includes, "phase", band=band, code=code, vctrl=preset, ref_delay=1e-9, enable_at=None,
                    stop=stop, vectors=["v(ref)", "v(fb)"] + TANK)
    f_preset = tank_frequency(data)
    fb_edges, ref_edges = edges(data, "v(fb)", middle), edges(data, "v(ref)", middle)
    running = fb_edges[fb_edges > START - PERIOD]
    if len(running) < 2 or np.any(np.abs(np.diff(running) / (RATIO / f_preset) - 1) > 0.02):
        raise spice.SimulationError(f"fb does not run at the tank rate over {RATIO} by {START * 1e9:.0f} ns "
                                    f"(run phase): edges {np.round(running * 1e9, 3)} ns")
    fit = loop.fit_tuning([middle, second, preset], [f_middle, f_second, f_preset])
    locking = loop.fitted_voltage(fit, TARGET, preset, 0.3, corner.vdd - 0.3)
    print(f"{f_preset / 1e9:.4f} GHz at the preset (run phase); the fit through the three points "
          f"reaches {TARGET / 1e9:.1f} GHz at {locking:.4f} V", flush=True)
    return dict(band=band, code=code, preset=preset, locking=locking, fit=fit, f_preset=f_preset,
                fb_edges=fb_edges, ref_edges=ref_edges)


def closed_run(corner, includes, setup, name, cycles, step, vectors, data_phase=None, minutes=40):
    """Closed loop from the preset with fb lagging by START_OFFSET at the first compared edge."""
    fb_edges, ref_edges = data_phase if data_phase else (setup["fb_edges"], setup["ref_edges"])
    first, ref_delay, enable_at = placement(fb_edges, ref_edges, START_OFFSET, START + PERIOD / 2 + START_OFFSET)
    stop = first + cycles * PERIOD + PERIOD / 2
    print(f"Run {name}: reference {START_OFFSET * 1e12:.0f} ps ahead of fb, pump enabled at "
          f"{enable_at * 1e9:.3f} ns, {cycles} reference cycles, {stop * 1e9:.0f} ns in all", flush=True)
    data = simulate(corner, includes, name, band=setup["band"], code=setup["code"], vctrl=setup["preset"],
                    ref_delay=ref_delay, enable_at=enable_at, stop=stop, vectors=vectors, step=step, minutes=minutes)
    return data, first


def compared_edges(data, first, cycles, level):
    ref_edges = edges(data, "v(ref)", level)
    ref_edges = ref_edges[ref_edges >= first - 100e-12]
    if len(ref_edges) != cycles + 1 or abs(ref_edges[0] - first) > 20e-12:
        raise spice.SimulationError(f"{len(ref_edges)} reference edges from {ref_edges[:1] * 1e9} ns, "
                                    f"expected {cycles + 1} from {first * 1e9:.4f} ns")
    return ref_edges, edges(data, "v(fb)", level)


def window_edges(edges, ref_edges):
    """Edges within half a period of the compared reference edges."""
    return edges[(edges > ref_edges[0] - PERIOD / 2) & (edges < ref_edges[-1] + PERIOD / 2)]


def fitted_fb_edges(data, ref_edges, fb_edges, name):
    """fb edges of a run with the fitted oscillator, read from its phase.
    fb itself is too steep for the 10 ps step, so its sliced edges only calibrate the delay."""
    sliced = window_edges(fb_edges, ref_edges)
    smooth, delay = loop.smooth_edges(data["time"], data[FITTED_PHASE], sliced)
    nearest = smooth[np.abs(smooth[None, :] - sliced[:, None]).argmin(axis=1)]
    spread = sliced - nearest
    print(f"fb edges of run {name} are read from {FITTED_PHASE}, {delay * 1e12:.1f} ps before fb; the edges of fb "
          f"sliced at half the supply lie {spread.min() * 1e12:+.2f} to {spread.max() * 1e12:+.2f} ps about them",
          flush=True)
    return smooth


def judge_lock(corner, data, first, cycles, name, smooth=False):
    """Lock criterion on a closed run, with its per-cycle record written to lock.csv. With smooth, the fb
    edges are read from the fitted oscillator's phase."""
    ref_edges, fb_edges = compared_edges(data, first, cycles, corner.vdd / 2)
    if smooth:
        fb_edges = fitted_fb_edges(data, ref_edges, fb_edges, name)
    nearest = loop.nearest_offsets(ref_edges, fb_edges)
    means = measure.cycle_means(data["time"], data["v(xdut.vctrl)"], ref_edges)
    try:
        offsets = measure.phase_offsets(ref_edges, fb_edges)
    except measure.MeasurementError as error:
        print(f"fb slipped or stopped in run {name} ({error}), so the loop is not locked", flush=True)
        locked = False
    else:
        locked = measure.locked(offsets, means, cycles=LAST, window=WINDOW)
    settled = loop.settle_index(nearest, WINDOW)
    if settled is None:
        print(f"The phase error had not settled within {WINDOW * 1e12:.0f} ps by the last edge of run {name}",
              flush=True)
    else:
        print(f"The phase error settled within {WINDOW * 1e12:.0f} ps after {settled} cycles "
              f"({(ref_edges[settled] - first) * 1e9:.0f} ns), {cycles - settled} cycles before the end of run "
              f"{name}", flush=True)

    # Write the per-cycle record
    record = corner.folder / "lock.csv"
    with record.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_ns", "offset_ps", "vctrl_mean_mv"])
        for cycle, (edge, offset) in enumerate(zip(ref_edges, nearest)):
            mean = f"{means[cycle] * 1e3:.4f}" if cycle < len(means) else ""
            writer.writerow([cycle, f"{edge * 1e9:.5f}", f"{offset * 1e12:.3f}", mean])
    print(f"Per-cycle record of run {name} written to {record}", flush=True)
    return dict(locked=locked, nearest=nearest, means=means, ref_edges=ref_edges)


def power(corner, data, start, stop):
    return (measure.supply_power(data["time"], data["i(vdda)"], corner.vdd, start, stop)
            + measure.supply_power(data["time"], data["i(vddd)"], corner.vdd, start, stop))


def report_settling(lock):
    spice.report("start_offset_ps", lock["nearest"][0] * 1e12)
    spice.report("lock_offset_ps", np.max(np.abs(lock["nearest"][-LAST:])) * 1e12)
    spice.report("vctrl_drift_mv", np.ptp(lock["means"][-LAST:]) * 1e3)


def full_form(corner, includes, setup, source):
    data, first = closed_run(corner, includes, setup, "closed", FULL_CYCLES, STEP,
                             ["v(ref)", "v(fb)", "v(xdut.vctrl)", "i(vdda)", "i(vddd)"], minutes=FULL_MINUTES)
    lock = judge_lock(corner, data, first, FULL_CYCLES, "closed")
    ref_edges = lock["ref_edges"]
    supply = power(corner, data, ref_edges[-LAST - 1], ref_edges[-1])
    print(f"Every figure below comes from run closed at corner {corner.name}, {source}", flush=True)
    spice.report("locked", 1.0 if lock["locked"] else 0.0)
    spice.report("power_mw", supply * 1e3)
    report_settling(lock)


def settled_state(data, lock):
    """vctrl and the R-C1 node of run settling half a period before its last compared edge, the point of
    the cycle at which a check run's hold ends, and the offset at that edge."""
    at = lock["ref_edges"][-1] - PERIOD / 2
    return dict(vctrl=float(np.interp(at, data["time"], data["v(xdut.vctrl)"])),
                zero=float(np.interp(at, data["time"], data[ZERO])), offset=float(lock["nearest"][-1]))


def check_deck(corner, includes, setup, settled, name, step, swapped):
    """Ten reference cycles on transistors from the settled state, with fb lagging the settled offset by
    step (leading when negative). The reference's first edge comes offset ahead of fb's first edge, so
    that the PFD, reset at the operating point, starts with a regular pulse. The pump runs from the start
    into the held vctrl, and the hold ends HOLD_CYCLES cycles later."""
    offset = settled["offset"] + step

    # Predict fb at the lock voltage from the run at the preset, whose tank ran at f_preset
    # fb then keeps its phase to the reference, so the compared edges move on by whole periods.
    fb_edges = setup["fb_edges"] * setup["f_preset"] / TARGET
    start = fb_edges[0] - offset
    if fb_edges[0] <= START - PERIOD or start < 0.5e-9:
        raise spice.SimulationError(f"fb's first edge at {fb_edges[0] * 1e9:.3f} ns (run phase) comes before fb runs at "
                                    f"the tank rate, or leaves no room for the reference before it")
    ref_delay = start - (setup["ref_edges"][0] - 1e-9)
    first = start + HOLD_CYCLES * PERIOD
    stop = first + CHECK_CYCLES * PERIOD + CHECK_TAIL
    print(f"Run {name}: vctrl {settled['vctrl']:.4f} V and the R-C1 node {settled['zero']:.4f} V as run settling "
          f"ended, reference {offset * 1e12:+.1f} ps ahead of fb, released at {(first - PERIOD / 2) * 1e9:.3f} ns, "
          f"{CHECK_CYCLES} cycles", flush=True)
    traced = not swapped & {"div2_cml", "cml2cmos", "div16_tspc"}
    vectors = ["v(ref)", "v(fb)", "v(xdut.vctrl)", ZERO, "i(vdda)", "i(vddd)"] + TANK + (DIVIDER if traced else [])
    text = loop_deck(corner, includes, name, band=setup["band"], code=setup["code"], vctrl=settled["vctrl"],
                     zero=settled["zero"], idle="pfd" not in swapped, ref_delay=ref_delay, enable_at=first - PERIOD / 2,
                     stop=stop, vectors=vectors, enabled=True)
    return (name, text), first


def check_result(corner, name, first, settled):
    middle = corner.vdd / 2
    data = spice.table(corner.folder / "runs" / f"{name}.dat")
    ref_edges, fb_edges = compared_edges(data, first, CHECK_CYCLES, middle)
    tank_edges = measure.crossings(data["time"], tank_difference(data), 0.0)
    try:
        offsets = measure.phase_offsets(ref_edges, fb_edges)
    except measure.MeasurementError as error:
        print(f"fb slipped or stopped in run {name} ({error})", flush=True)
        offsets = None
    fb_compared = window_edges(fb_edges, ref_edges)
    counts = loop.cycle_counts(tank_edges, fb_compared) if len(fb_compared) >= 2 else np.array([])
    means = measure.cycle_means(data["time"], data["v(xdut.vctrl)"], ref_edges)
    print(f"Run {name}: tank cycles per fb cycle {' '.join(str(count) for count in counts) or 'none'}", flush=True)
    if offsets is not None:
        print(f"  offset {offsets[0] * 1e12:+.1f} ps at the first edge, {offsets[-1] * 1e12:+.1f} ps at the last; "
              f"vctrl mean {np.mean(means) * 1e3:.2f} mV, first cycle {(means[0] - settled['vctrl']) * 1e3:+.2f} mV "
              f"and last {(means[-1] - settled['vctrl']) * 1e3:+.2f} mV from the settled value", flush=True)
    return dict(data=data, ref_edges=ref_edges, fb_edges=fb_compared, offsets=offsets, counts=counts, means=means,
                supply=power(corner, data, ref_edges[0], ref_edges[-1]))


def fitted_netlist(corner, swapped, setup, capacitance, name):
    center, value, slope, curve = setup["fit"]
    replacements = {block: f"{block}_behavioural" for block in swapped}
    replacements.update({block: f"{block}_fitted" for block in CHAIN if block != "coil"})
    replacements["coil"] = "coil_behavioural"
    replacements["vco_core"] += (f" f_center={value:.6e} v_center={center:.6f} slope={slope:.6e} curve={curve:.6e}"
                                 f" c_vctrl={capacitance:.6e}")
    return netlist(corner, replacements, name)


def two_run_form(corner, swapped, setup, source, model):
    """Settling run, check runs and every lock figure. Returns the check runs and the settled state.
    model is the model's fit running beside these runs, or None."""
    transistors = netlist(corner, {block: f"{block}_behavioural" for block in swapped}, "check")

    # Measure the oscillator's load on vctrl
    capacitance, wire = core_capacitance(corner, setup)
    print(f"The oscillator takes {capacitance * 1e15:.0f} fF on vctrl in {CAPACITANCE_WINDOW * 1e9:.0f} ns at "
          f"{setup['locking']:.3f} V, a {CAPACITANCE_STEP * 1e3:.0f} mV held step less the deck's {wire * 1e15:.0f} fF "
          f"wire (run capacitance)", flush=True)
    if capacitance < 0:
        raise spice.SimulationError(f"the oscillator's share of vctrl capacitance came out negative, "
                                    f"{capacitance * 1e15:.0f} fF")

    # Settle with the fitted oscillator and dividers
    center, value, slope, curve = setup["fit"]
    includes = fitted_netlist(corner, swapped, setup, capacitance, "settling")
    print(f"Fitted oscillator: {value / 1e9:.4f} GHz at {center:.3f} V, {slope / 1e6:.0f} MHz/V, "
          f"{curve / 1e6:.0f} MHz/V2, {capacitance * 1e15:.0f} fF on vctrl, run at 1/{RATIO} of the frequency "
          f"through buffering dividers", flush=True)
    stop = START + PERIOD / 2 + START_OFFSET + PERIOD + 1e-9
    data = simulate(corner, includes, "settling_phase", band=setup["band"], code=setup["code"], vctrl=setup["preset"],
                    ref_delay=1e-9, enable_at=None, stop=stop, vectors=["v(ref)", "v(fb)"], step=SETTLING_STEP)
    phase = (edges(data, "v(fb)", corner.vdd / 2), edges(data, "v(ref)", corner.vdd / 2))
    data, first = closed_run(corner, includes, setup, "settling", SETTLING_CYCLES, SETTLING_STEP,
                             ["v(ref)", "v(fb)", "v(xdut.vctrl)", ZERO, FITTED_PHASE], data_phase=phase)
    lock = judge_lock(corner, data, first, SETTLING_CYCLES, "settling", smooth=True)
    settled = settled_state(data, lock)

    # Check count and correction on transistors, started from the settled state
    # The check runs take every slot, so the model's block runs finish first.
    if model and not model.done():
        print("Waiting for the model's block runs before the check runs", flush=True)
        wait([model])
    jobs, firsts = zip(*(check_deck(corner, transistors, setup, settled, name, step, swapped)
                         for name, step in (("check_lag", CHECK_OFFSET), ("check_lead", -CHECK_OFFSET))))
    spice.run_many(corner, jobs, minutes=40)
    lag, lead = (check_result(corner, name, first, settled) for (name, _), first in zip(jobs, firsts))
    counted = [run["counts"] for run in (lag, lead)]
    count_errors = sum(int(np.sum(counts != RATIO)) + max(0, CHECK_CYCLES - len(counts)) for counts in counted)
    slipped = lag["offsets"] is None or lead["offsets"] is None
    vctrl_split = np.mean(lag["means"]) - np.mean(lead["means"])
    if slipped:
        offset_split = np.nan
    else:
        drifts = [run["offsets"][-1] - run["offsets"][0] for run in (lag, lead)]
        offset_split = drifts[1] - drifts[0]
    right_sign = not slipped and vctrl_split > 0 and offset_split > 0
    print(f"Runs check_lag and check_lead: {count_errors} fb cycles without {RATIO} tank cycles; the lagging start "
          f"holds vctrl {vctrl_split * 1e3:+.2f} mV above the leading one and pulls its offset "
          f"{offset_split * 1e12:+.1f} ps further in, {'the right' if right_sign else 'not the right'} sign",
          flush=True)
    held = False
    if not slipped:
        held, common, ends = loop.check_verdict(settled["offset"], lag["offsets"], lead["offsets"], WINDOW)
        print(f"The two check runs moved {drifts[0] * 1e12:+.1f} and {drifts[1] * 1e12:+.1f} ps from their first "
              f"edge to their last, so {common * 1e12:+.1f} ps in common, and ended {ends[0] * 1e12:+.1f} and "
              f"{ends[1] * 1e12:+.1f} ps from the settled offset of run settling, against a lock window of "
              f"{WINDOW * 1e12:.0f} ps for each: {'held' if held else 'not held'}", flush=True)

    locked = lock["locked"] and count_errors == 0 and right_sign and held
    print(f"locked comes from runs settling, check_lag and check_lead (the lock criterion on run settling, "
          f"{RATIO} tank cycles in every fb cycle, a correction of the right sign, and a common drift and last "
          f"offsets within {WINDOW * 1e12:.0f} ps of the settled offset); power_mw from run check_lag "
          f"({source}); start_offset_ps, lock_offset_ps and vctrl_drift_mv from run settling "
          f"(fitted oscillator and dividers); count_errors, correction_vctrl_mv, correction_offset_ps and the "
          f"check drifts from runs check_lag and check_lead", flush=True)
    spice.report("locked", 1.0 if locked else 0.0)
    spice.report("power_mw", lag["supply"] * 1e3)
    report_settling(lock)
    spice.report("count_errors", count_errors)
    spice.report("correction_vctrl_mv", vctrl_split * 1e3)
    if not slipped:
        spice.report("correction_offset_ps", offset_split * 1e12)
        spice.report("check_drift_lag_ps", drifts[0] * 1e12)
        spice.report("check_drift_lead_ps", drifts[1] * 1e12)
        spice.report("check_common_drift_ps", common * 1e12)
        spice.report("check_end_lag_ps", ends[0] * 1e12)
        spice.report("check_end_lead_ps", ends[1] * 1e12)
    return lag, lead, settled


def divider_delay(corner, run):
    """Delay from the tank's falling crossing, which clocks the divide-by-2's output latch, to each
    compared fb edge, traced back stage by stage."""
    data, vdd = run["data"], corner.vdd
    if DIVIDER[-1] not in data:
        raise loop.LoopError("the check runs have behavioural dividers, whose stages cannot be traced")

    def crossings(vector, level, rising=True, reference=None):
        trace = data[vector] - (data[reference] if reference else 0)
        return measure.crossings(data["time"], trace, level, rising)

    def both(vector, level, reference=None):
        return np.sort(np.concatenate([crossings(vector, level, True, reference),
                                       crossings(vector, level, False, reference)]))

    stages = [crossings(TANK[0], 0.0, False, TANK[1]), both(DIVIDER[0], 0.0, DIVIDER[1]),
              crossings(DIVIDER[2], vdd / 2)]
    stages += [crossings(vector, vdd / 2) for vector in DIVIDER[3:6]]
    stages += [crossings(DIVIDER[6], vdd / 2, False), run["fb_edges"]]
    return fit.path_delay(stages)


def smooth_offsets(corner, run, name):
    """Offsets of a check run with fb read from the tank crossings that made its edges.
    Returns them, the offsets of fb sliced at half the supply, the calibrated delay and the reference
    edges' spread about an even grid."""
    traced = divider_delay(corner, run)
    smooth, delay = loop.traced_edges(run["data"]["time"], -tank_difference(run["data"]), run["fb_edges"], traced)
    offsets = measure.phase_offsets(run["ref_edges"], smooth)
    sliced = measure.phase_offsets(run["ref_edges"], run["fb_edges"])
    spread = loop.grid_deviation(run["ref_edges"], PERIOD)
    print(f"Run {name}: the tank's falling crossings make fb {traced * 1e12:.2f} ps later, traced through the "
          f"divider stages, and fb sliced at half the supply follows them by {delay * 1e12:.2f} ps on average; "
          f"the two readings of fb differ by up to {np.max(np.abs(offsets - sliced)) * 1e12:.2f} ps, and the "
          f"reference edges lie within {spread * 1e12:.2f} ps of an even grid", flush=True)
    return offsets, sliced, delay, spread


def running_parameters(parameters):
    """The fitted parameters for a loop that is already running. It has no start-up, its divider never
    free-runs and it stays far inside the PFD's window, which its fit does not measure, so the
    free-running rate, the window and the window's delay are set to infinity rather than to a figure."""
    divider = replace(parameters.divider, free_running_fb_hz=math.inf)
    detector = replace(parameters.detector, window_s=math.inf, window_delay_s=math.inf)
    return replace(parameters, startup_s=0.0, divider=divider, detector=detector)


def fit_model(corner, slots, band):
    """Loop parameters fitted from block runs at this corner, as the model bench fits them, with the
    tuning curve of the loop's own band alone."""
    return importlib.import_module("benches.model").measure_blocks(corner, slots, band=band, window=False)[0]


def compare(corner, setup, settled, lag, lead, parameters):
    """The model's and the transistors' response to the same reference phase step."""
    if lag["offsets"] is None or lead["offsets"] is None:
        raise loop.LoopError("fb slipped in a check run, so the runs have no step response to compare")

    # Read the transistor runs from the tank
    readings = {name: smooth_offsets(corner, run, name) for name, run in (("check_lag", lag), ("check_lead", lead))}
    (lag_offsets, lag_sliced, lag_delay, lag_spread), (lead_offsets, lead_sliced, lead_delay, lead_spread) = (
        readings["check_lag"], readings["check_lead"])
    odd, even = loop.step_halves(lag_offsets, lead_offsets)
    step = odd[0]
    disagreement = max(np.max(np.abs(lag_offsets - lag_sliced)), np.max(np.abs(lead_offsets - lead_sliced)))
    resolution = disagreement + max(lag_spread, lead_spread) + abs(lag_delay - lead_delay) / 2

    # Start the model from each check run's state
    running = running_parameters(parameters)
    band, code, vctrl = setup["band"], setup["code"], settled["vctrl"]
    frequency, gain = (float(f(band, vctrl)) for f in (parameters.tuning.frequency, parameters.tuning.gain))
    print(f"Model: band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz with {gain / 1e6:.0f} MHz/V"
          f"{'' if band in parameters.tuning.curves else ' on a borrowed curve'}; pump code {code} gives "
          f"{parameters.pump.current(code) * 1e6:.1f} uA", flush=True)

    from fintank.model.edge import Controls
    controls = Controls(band=band, cp_code=code, cp_en=True, preset=0, pd=False)
    responses = [loop.model_offsets(running, controls, vctrl, settled["zero"], offsets[0], CHECK_CYCLES)
                 for offsets in (lag_offsets, lead_offsets)]
    model_odd, model_even = loop.step_halves(*responses)
    error = loop.step_error_pct(model_odd, odd, step)

    # Write the per-cycle record
    record = corner.folder / "step.csv"
    columns = dict(lag_ps=lag_offsets, lead_ps=lead_offsets, odd_ps=odd, even_ps=even, model_lag_ps=responses[0],
                   model_lead_ps=responses[1], model_odd_ps=model_odd, model_even_ps=model_even)
    with record.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle"] + list(columns))
        for cycle in range(CHECK_CYCLES + 1):
            writer.writerow([cycle] + [f"{values[cycle] * 1e12:.3f}" for values in columns.values()])
    print("cycle  odd half, transistors and model (ps)  even half, transistors and model (ps)", flush=True)
    for cycle in range(CHECK_CYCLES + 1):
        print(f"{cycle:5d}  {odd[cycle] * 1e12:+9.2f} {model_odd[cycle] * 1e12:+9.2f}  "
              f"{even[cycle] * 1e12:+9.2f} {model_even[cycle] * 1e12:+9.2f}", flush=True)
    print(f"Per-cycle record of runs check_lag and check_lead and the model written to {record}", flush=True)
    print(f"model_error_pct is the largest difference between the odd halves over cycles 0 to {CHECK_CYCLES}, "
          f"as a share of the {step * 1e12:.2f} ps step, runs check_lag and check_lead (every block on "
          f"transistors) against the edge model fitted from this corner's block runs; its resolution "
          f"{resolution * 1e12:.2f} ps is the two readings' largest difference, the reference edges' spread and "
          f"half the difference of the runs' delays ({lag_delay * 1e12:.2f} and {lead_delay * 1e12:.2f} ps)",
          flush=True)
    spice.report("model_error_pct", error)
    spice.report("comparison_resolution_pct", 100 * resolution / abs(step))


def main():
    options = arguments()
    corner = spice.corner()
    swapped = loop.behavioural_set(options.behavioural)
    includes = netlist(corner, {block: f"{block}_behavioural" for block in swapped}, "swapped")
    if swapped:
        source = f"behavioural {', '.join(sorted(swapped))}"
        rest = ", ".join(block for block in loop.BLOCKS if block not in swapped) or "none"
        print(f"Corner {corner.name}, {options.form} form: {source}; transistors {rest}", flush=True)
    else:
        source = "every block on transistors"
        print(f"Corner {corner.name}, {options.form} form: {source}", flush=True)

    if options.form == "full":
        setup = characterise(corner, includes, *choose_band(corner, includes))
        full_form(corner, includes, setup, source)
        print("The full form makes no check runs, so it gives no model_error_pct", flush=True)
        return

    # Fit the model on the second slot once the band is known, beside the loop's own runs
    # The band search takes both slots first. A failed fit surfaces in the comparison, after the
    # lock figures.
    slots = spice.workers()
    band, f_middle = choose_band(corner, includes)
    with ThreadPoolExecutor(1) as executor:
        background = executor if slots > 1 else None
        model = background.submit(fit_model, corner, slots - 1, band) if background else None
        setup = characterise(corner, includes, band, f_middle)
        lag, lead, settled = two_run_form(corner, swapped, setup, source, model)

        # Compare with the model once every lock figure is out
        # A failed fit or comparison prints no model_error_pct, so the model_agreement row has no figure
        # and fails in the sign-off, while the lock figures above still stand.
        try:
            parameters = model.result() if model else fit_model(corner, slots, band)
            compare(corner, setup, settled, lag, lead, parameters)
        except Exception as error:
            traceback.print_exc()
            print(f"loop bench: the comparison with the model failed, so model_error_pct is not printed and its "
                  f"row fails: {error}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, loop.LoopError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
