"""Closed-loop lock bench"""

import argparse
import csv
import os
import sys

import numpy as np

from fintank import loop, measure, spice

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
TARGET = 32 * REFERENCE
STEP = 1 / (50 * TARGET)

# Start-up allowance before the pump is enabled, and run lengths
START = 10e-9
BAND_STOP = 7e-9
FREQUENCY_WINDOW = 4e-9
SLOPE_STEP = 0.15
START_OFFSET = 300e-12
CYCLES = 80

# Lock criterion
WINDOW = 50e-12
LAST = 20

TOP = spice.ROOT / "circuits" / "pll_top.sp"
BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default=os.environ.get("FINTANK_BEHAVIOURAL", ""),
                        help="blocks to replace by their behavioural stand-ins, as a comma-separated list of "
                             "block names, 'all', and '-name' to keep one on transistors (default: "
                             "$FINTANK_BEHAVIOURAL, else none)")
    return parser.parse_args()


def top_netlist(corner, swapped):
    """The top level to include, with the swapped blocks pointed at their stand-ins."""
    if not swapped:
        return [TOP]
    text = loop.swap_blocks(TOP.read_text(), swapped)
    path = corner.folder / "pll_top_swapped.sp"
    path.write_text(text)
    return [path] + [BEHAVIOURAL / f"{name}.sp" for name in sorted(swapped)]


def body(band, code, vctrl, ref_delay, enable_at, stop, vectors, name):
    """Loop deck around pll_top. The pump stays off until enable_at (never when None)."""
    levels = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    levels.update({f"cp_code{bit}": code >> bit & 1 for bit in range(4)})
    levels.update(preset0=0, preset1=0, pd=0)
    controls = "\n".join(f"r{pin} {pin} {'control' if level else '0'} 1k" for pin, level in levels.items())
    if enable_at is None:
        enable = "vcp_en cp_en_source 0 0"
    else:
        enable = f"vcp_en cp_en_source 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {{vdd}})"
    high = PERIOD / 2 - 40e-12
    ports = ("ref clk_p clk_n fb window_fail band0 band1 band2 cp_code0 cp_code1 cp_code2 cp_code3 "
             "cp_en preset0 preset1 pd vdda vddd 0")
    return f"""
* Supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vcontrol control 0 {{vdd}}

* Reference through a kit buffer
vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {high:.6e} {PERIOD:.6e})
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

.ic v(xdut.vctrl)={vctrl:.6f}
.tran 1p {stop:.6e} 0 {STEP:.6e}
.control
save {' '.join(vectors)}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(vectors)}
.endc
"""


def simulate(corner, includes, name, **settings):
    vectors = settings.pop("vectors")
    text = spice.deck(corner, f"Loop bench {name}", body(vectors=vectors, name=name, **settings), includes)
    spice.run(corner, name, text, minutes=40)
    return spice.table(corner.folder / "runs" / f"{name}.dat")


def tank_frequency(data, stop):
    difference = data["v(xdut.tankp)"] - data["v(xdut.tankn)"]
    return measure.frequency(data["time"], difference, 0.0, start=stop - FREQUENCY_WINDOW)


def main():
    options = arguments()
    corner = spice.corner()
    swapped = loop.behavioural_set(options.behavioural)
    includes = top_netlist(corner, swapped)
    middle = corner.vdd / 2
    tank = ["v(xdut.tankp)", "v(xdut.tankn)"]
    if swapped:
        print(f"Corner {corner.name}: behavioural {', '.join(sorted(swapped))}; "
              f"transistors {', '.join(b for b in loop.BLOCKS if b not in swapped) or 'none'}", flush=True)
    else:
        print(f"Corner {corner.name}: every block on transistors", flush=True)

    # Measure every band at the middle tap, open loop
    print(f"Measuring the 8 bands at vctrl {middle:.3f} V, pump off", flush=True)
    jobs = [(f"band{band}", spice.deck(corner, f"Loop bench band{band}",
                                       body(band, 0, middle, 1e-9, None, BAND_STOP, tank, f"band{band}"),
                                       includes))
            for band in range(8)]
    spice.run_many(corner, jobs, minutes=40)
    frequencies = []
    for band in range(8):
        data = spice.table(corner.folder / "runs" / f"band{band}.dat")
        frequencies.append(tank_frequency(data, BAND_STOP))
        print(f"  band {band}: {frequencies[-1] / 1e9:.4f} GHz", flush=True)
    band = loop.nearest_band(frequencies, TARGET)

    # Second point in the chosen band for the gain and the lock voltage
    toward = 1 if frequencies[band] < TARGET else -1
    second = middle + toward * SLOPE_STEP
    data = simulate(corner, includes, "slope", band=band, code=0, vctrl=second, ref_delay=1e-9, enable_at=None,
                    stop=BAND_STOP, vectors=tank)
    f_second = tank_frequency(data, BAND_STOP)
    vctrl, kvco = loop.lock_voltage(middle, frequencies[band], second, f_second, TARGET, 0.3, corner.vdd - 0.3)
    code = loop.pump_code(kvco)
    print(f"Band {band} chosen: {frequencies[band] / 1e9:.4f} GHz at {middle:.3f} V, "
          f"{f_second / 1e9:.4f} GHz at {second:.3f} V", flush=True)
    print(f"Gain {kvco / 1e6:.0f} MHz/V gives pump code {code} ({80 + 10 * code} uA); "
          f"vctrl preset to {vctrl:.4f} V", flush=True)

    # Find the feedback phase with the pump still off
    phase_stop = START + PERIOD / 2 + START_OFFSET + PERIOD + 1e-9
    data = simulate(corner, includes, "phase", band=band, code=code, vctrl=vctrl, ref_delay=1e-9, enable_at=None,
                    stop=phase_stop, vectors=["v(ref)", "v(fb)"])
    fb_edges = measure.crossings(data["time"], data["v(fb)"], middle)
    ref_edges = measure.crossings(data["time"], data["v(ref)"], middle)
    running = fb_edges[fb_edges > START - 2 * PERIOD]
    if len(running) < 3 or np.any(np.abs(np.diff(running) / PERIOD - 1) > 0.05):
        raise spice.SimulationError(f"fb is not running at the reference rate by {START * 1e9:.0f} ns: "
                                    f"edges {np.round(running * 1e9, 3)} ns")
    fb_first = fb_edges[fb_edges >= START + PERIOD / 2 + START_OFFSET][0]
    first = fb_first - START_OFFSET
    ref_delay = (first - (ref_edges[0] - 1e-9)) % PERIOD
    if ref_delay < 0.5e-9:
        ref_delay += PERIOD
    enable_at = first - PERIOD / 2
    print(f"fb edge at {fb_first * 1e9:.4f} ns; reference placed {START_OFFSET * 1e12:.0f} ps ahead of it, "
          f"pump enabled at {enable_at * 1e9:.3f} ns", flush=True)

    # Close the loop
    stop = first + CYCLES * PERIOD + PERIOD / 2
    print(f"Closed loop for {CYCLES} reference cycles, {stop * 1e9:.0f} ns in all", flush=True)
    data = simulate(corner, includes, "closed", band=band, code=code, vctrl=vctrl, ref_delay=ref_delay,
                    enable_at=enable_at, stop=stop,
                    vectors=["v(ref)", "v(fb)", "v(xdut.vctrl)", "i(vdda)", "i(vddd)"])
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(ref)"], middle)
    ref_edges = ref_edges[ref_edges >= first - 100e-12]
    fb_edges = measure.crossings(time, data["v(fb)"], middle)
    if len(ref_edges) != CYCLES + 1 or abs(ref_edges[0] - first) > 20e-12:
        raise spice.SimulationError(f"{len(ref_edges)} reference edges from {ref_edges[:1] * 1e9} ns, "
                                    f"expected {CYCLES + 1} from {first * 1e9:.4f} ns")

    # Apply the lock criterion
    nearest = loop.nearest_offsets(ref_edges, fb_edges)
    means = measure.cycle_means(time, data["v(xdut.vctrl)"], ref_edges)
    try:
        offsets = measure.phase_offsets(ref_edges, fb_edges)
    except measure.MeasurementError as error:
        print(f"fb slipped or stopped during the run ({error}), so the loop is not locked", flush=True)
        locked = False
    else:
        locked = measure.locked(offsets, means, cycles=LAST, window=WINDOW)
    settled = loop.settle_index(nearest, WINDOW)
    if settled is None:
        print(f"The phase error had not settled within {WINDOW * 1e12:.0f} ps by the last edge", flush=True)
    else:
        print(f"The phase error settled within {WINDOW * 1e12:.0f} ps after {settled} cycles "
              f"({(ref_edges[settled] - first) * 1e9:.0f} ns), {CYCLES - settled} cycles before the end", flush=True)

    # Write the per-cycle record
    record = corner.folder / "lock.csv"
    with record.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_ns", "offset_ps", "vctrl_mean_mv"])
        for cycle, (edge, offset) in enumerate(zip(ref_edges, nearest)):
            mean = f"{means[cycle] * 1e3:.4f}" if cycle < len(means) else ""
            writer.writerow([cycle, f"{edge * 1e9:.5f}", f"{offset * 1e12:.3f}", mean])
    print(f"Per-cycle record written to {record}", flush=True)

    # Supply power over the last cycles
    window = (ref_edges[-LAST - 1], ref_edges[-1])
    power = (measure.supply_power(time, data["i(vdda)"], corner.vdd, *window)
             + measure.supply_power(time, data["i(vddd)"], corner.vdd, *window))

    source = "behavioural stand-ins for " + ", ".join(sorted(swapped)) if swapped else "every block on transistors"
    print(f"The figures below come from run closed at corner {corner.name}, {source}", flush=True)
    spice.report("locked", 1.0 if locked else 0.0)
    spice.report("power_mw", power * 1e3)
    spice.report("start_offset_ps", nearest[0] * 1e12)
    spice.report("lock_offset_ps", np.max(np.abs(nearest[-LAST:])) * 1e12)
    spice.report("vctrl_drift_mv", np.ptp(means[-LAST:]) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, loop.LoopError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
