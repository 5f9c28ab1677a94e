"""Output driver bench"""

from fintank import measure, spice

FREQUENCIES = (6.4e9, 7.1e9)
TANK_PEAK = 0.4
SOURCE_OHMS = 150
LOAD = "150f"
CYCLES = 40
SETTLE_CYCLES = 15
STEPS_PER_CYCLE = 100


def common(vdd):
    # The bias cell has its own source, so that driver_power_mw stays the driver's
    return f"""
Vddd vddd 0 {vdd}
Vbias vdd_bias 0 {vdd}
{spice.bias_cell("vdd_bias", {"ibias_drv": "ibias"})}
"""


def swing_deck(name, vdd, frequency):
    """The driver between a tank-like sine through its source resistance and 150 fF a side."""
    period = 1 / frequency
    stop = CYCLES * period
    step = period / STEPS_PER_CYCLE
    half = TANK_PEAK / 2
    return f"""
{common(vdd)}
Vtank_p tank_p 0 dc {vdd} sin({vdd} {half} {frequency:.6g})
Vtank_n tank_n 0 dc {vdd} sin({vdd} {-half} {frequency:.6g})
Rtank_p tank_p inp {SOURCE_OHMS}
Rtank_n tank_n inn {SOURCE_OHMS}
Xdriver inp inn outp outn ibias vddd 0 out_driver
* Next stage taken as 150 fF a side
Cload_p outp 0 {LOAD}
Cload_n outn 0 {LOAD}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(outp) v(outn) i(vddd)
.endc
"""


def input_deck(vdd):
    """Small-signal admittance of each input at the bias point, driven differentially."""
    lets = []
    for index, frequency in enumerate(FREQUENCIES):
        lets += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                 f"let cin_p_{index} = imag(-i(vtank_p)) / (2 * pi * {frequency:.6g} * 0.5)",
                 f"let cin_n_{index} = imag(-i(vtank_n)) / (2 * pi * {frequency:.6g} * -0.5)",
                 f"print cin_p_{index} cin_n_{index}"]
    nl = "\n"
    return f"""
{common(vdd)}
Vtank_p inp 0 dc {vdd} ac 0.5
Vtank_n inn 0 dc {vdd} ac 0.5 180
Xdriver inp inn outp outn ibias vddd 0 out_driver
Cload_p outp 0 {LOAD}
Cload_n outn 0 {LOAD}
.control
{nl.join(lets)}
.endc
"""


def main():
    corner = spice.corner()
    vdd = corner.vdd
    print(f"driver: corner {corner.name}, vddd {vdd} V, {corner.temp} C, "
          f"tank {TANK_PEAK} V differential peak through {SOURCE_OHMS} ohm a side", flush=True)

    swings, powers = [], []
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e9:.1f} GHz"
        print(f"driver: transient at {label}", flush=True)
        name = f"swing_{frequency / 1e9:.1f}ghz".replace(".", "p")
        spice.run(corner, name, spice.deck(corner, f"Output driver at {label}", swing_deck(name, vdd, frequency)))
        data = spice.table(corner.folder / "runs" / f"{name}.dat")
        time, differential = data["time"], data["v(outp)"] - data["v(outn)"]
        start = SETTLE_CYCLES / frequency
        found = measure.frequency(time, differential, start=start)
        if abs(found / frequency - 1) > 0.01:
            raise spice.SimulationError(f"output runs at {found / 1e9:.3f} GHz, not {label}")
        swings.append(2 * measure.amplitude(time, differential, start=start))
        powers.append(measure.supply_power(time, data["i(vddd)"], vdd, start, time[-1]))
        print(f"driver: {swings[-1] * 1e3:.0f} mV differential peak to peak at {label}, "
              f"{powers[-1] * 1e3:.2f} mW", flush=True)

    print("driver: input capacitance", flush=True)
    log = spice.run(corner, "input", spice.deck(corner, "Output driver input", input_deck(vdd)))
    names = [f"cin_{side}_{index}" for index in range(len(FREQUENCIES)) for side in "pn"]
    capacitance = spice.measures(log, names)
    inputs = [max(capacitance[f"cin_p_{index}"], capacitance[f"cin_n_{index}"]) for index in range(len(FREQUENCIES))]
    for frequency, value in zip(FREQUENCIES, inputs):
        print(f"driver: {value * 1e15:.1f} fF a side at {frequency / 1e9:.1f} GHz", flush=True)

    for swing in swings:
        spice.report("swing_mvppd", swing * 1e3)
    for value in inputs:
        spice.report("input_cap_ff", value * 1e15)
    spice.report("driver_power_mw", powers[0] * 1e3)


if __name__ == "__main__":
    main()
