"""Oscillator bench"""

import csv
from dataclasses import dataclass

import numpy as np

from fintank import measure, spice, tank
from fintank.model.parameters import Varactor

BANDS = range(8)
POINTS = 7
TARGET = 6.4e9
# Measure once the swing has peaked and the varactor gates' bias has settled. The tail's bias still sinks
# for about 10 ns, so the frequency here rises by up to 1 MHz a ns and ends 1 to 2.6 MHz higher. A later
# window or another kick moves every frequency figure by about that much.
WINDOW_NS = (2.2, 4.0)
COLD = (-40.0, 1.26)
HOT = (125.0, 1.14)
# Drift over every pair of temperature and supply ends, with the band held where its middle tap lies
# 88 MHz off the frequency held, as the band search can leave it
TEMPERATURE_ENDS = (-40.0, 125.0)
SUPPLY_ENDS = (1.14, 1.26)
DRIFT_OFFSET = 88e6
# Supply pushing at the lock point, with vdda and the bias cell's supply moved together
PUSH_V = 0.06
# Control steps of 20 mV each way at the lock point. Their difference cancels the tail's own settling.
# The fit starts 0.3 ns after the step, once the step has crossed the 100 ohm source.
STEP_V = 0.02
STEP_AT_NS = 3.0
STEP_SPAN_NS = 12.0
STEP_GUARD_NS = 0.3
# The pins are read over the step's last nanosecond, where less than 1 % of the fast part is left
PIN_SETTLED_NS = 1.0
# Each varactor bias pin is stepped 10 mV on its own through a source in series with it. Those runs stop
# at the control step's time, and the control step runs' lead-in serves as their unstepped twin.
PIN_STEP_V = 0.01
# Pin impedance sweep about the filters' corner near 6.5 kHz
PIN_SWEEP = "ac dec 10 100 1e6"
# A 3 ps step stopped the extracted core's cold start at slow with "timestep too small" as the tank grew
STEP_PS = 2
# The bias cell has a source of its own at vdda's voltage, so that vco_power_mw stays the core's and coil's
BIAS_SUPPLY = "Vbias vdd_bias 0 {vdd}"
# KLU factors these decks three to four times faster than the default solver, and the frequencies
# agree within 0.04 MHz. It is not for .noise.
SOLVER = ".options klu"
# The impedance sweep keeps the 20 MHz grid of 4 to 9 GHz, over the part that holds every band's resonance
SWEEP = "ac lin 176 5e9 8.5e9"


def control_points(vdd):
    return np.linspace(0.3, vdd - 0.3, POINTS)


def oscillator(suffix, band, vdd, biased=True, pin_steps=None):
    """Coil, core and loads, fed by their own bias cell on vdd_bias. Nodes end in suffix.
    Unbiased, the core's ibias is grounded and the cell's core output goes into a diode. pin_steps, when
    given, are the voltages of sources from the cell's vbias_hi and vbias_lo outputs to the core's pins."""
    s = suffix
    lines = []
    for k in range(3):
        bit = (band >> k) & 1
        lines += [f"Vband{k}{s} band{k}_source{s} 0 {bit * vdd}", f"Rband{k}{s} band{k}_source{s} band{k}{s} 1k"]
    receivers = {"ibias_div": f"ibias_divider{s}", "ibias_drv": f"ibias_driver{s}", "vbias_hi": f"vbias_hi{s}",
                 "vbias_lo": f"vbias_lo{s}"}
    if biased:
        receivers["ibias_vco"] = f"ibias_core{s}"
    if pin_steps is not None:
        for pin, step in zip(("hi", "lo"), pin_steps):
            receivers[f"vbias_{pin}"] = f"vbias_{pin}_cell{s}"
            lines.append(f"Vstep_{pin}{s} vbias_{pin}{s} vbias_{pin}_cell{s} {step:.6f}")
    lines += [
        spice.bias_cell("vdd_bias", receivers, s),
        f"Xcoil{s} outp{s} outn{s} vdda coil",
        f"Xcore{s} outp{s} outn{s} vctrl{s} band0{s} band1{s} band2{s} ibias_core{s} vbias_hi{s} vbias_lo{s} vdda 0 vco_core",
    ]
    if not biased:
        lines.append(f"Vcore{s} ibias_core{s} 0 0")
    lines += [
        # Tank wiring between coil, core, divider and driver, as estimated for the top level
        f"Cwire_p{s} outp{s} 0 20f",
        f"Cwire_n{s} outn{s} 0 20f",
        f"Xdivider{s} outp{s} outn{s} divided_p{s} divided_n{s} ibias_divider{s} vddd 0 div2_cml",
        # Estimated input of the CML to CMOS converter
        f"Cdivided_p{s} divided_p{s} 0 20f",
        f"Cdivided_n{s} divided_n{s} 0 20f",
        f"Xdriver{s} outp{s} outn{s} clk_p{s} clk_n{s} ibias_driver{s} vddd 0 out_driver",
        f"Cclk_p{s} clk_p{s} 0 150f",
        f"Cclk_n{s} clk_n{s} 0 150f",
    ]
    return "\n".join(lines)


def point_deck(name, band, vctrl, temp, vdd, vdda, corner):
    """One band at one control voltage, started by a current kick and measured once settled. vdda
    supplies the core, coil and bias cell, and vdd the band drivers, divider and driver."""
    temperature = "" if temp == corner.temp else f".temp {temp}"
    return f"""
{temperature}
Vdda vdda 0 {vdda}
Vddd vddd 0 {vdd}
{BIAS_SUPPLY.format(vdd=vdda)}
{oscillator("", band, vdd)}
Vcontrol vctrl_source 0 {vctrl:.4f}
Rcontrol vctrl_source vctrl 100
Ikick outp outn pwl(0 0 10p 1m 60p 1m 70p 0)
{SOLVER}
.tran {STEP_PS}p {WINDOW_NS[1] + 0.05}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(outp) v(outn) i(vdda)
.endc
"""


def step_deck(name, band, vctrl, step, corner, pin_steps=(0.0, 0.0)):
    """One band with a control step at STEP_AT_NS, for the varactor's delayed share, and the bias pins
    written beside the tank. Given no step, the run stops at STEP_AT_NS with the pins stepped by
    pin_steps, which hold the same sources at 0 V in the step runs."""
    vdd = corner.vdd
    at = STEP_AT_NS * 1e-9
    if step:
        stop = (STEP_AT_NS + STEP_SPAN_NS) * 1e-9
        control = f"pwl(0 {vctrl:.4f} {at:.4e} {vctrl:.4f} {at + 50e-12:.4e} {vctrl + step:.4f})"
        vectors = "v(outp) v(outn) v(vbias_hi) v(vbias_lo)"
    else:
        stop = at + 50e-12
        control = f"{vctrl:.4f}"
        vectors = "v(outp) v(outn)"
    return f"""
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
{BIAS_SUPPLY.format(vdd=vdd)}
{oscillator("", band, vdd, pin_steps=pin_steps)}
Vcontrol vctrl_source 0 {control}
Rcontrol vctrl_source vctrl 100
Ikick outp outn pwl(0 0 10p 1m 60p 1m 70p 0)
{SOLVER}
.tran {STEP_PS}p {stop:.4e} 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {vectors}
.endc
"""


def pin_deck(band, vctrl, vdd):
    """Impedance of each varactor bias pin at the lock point, with the core's gates on it."""
    sweeps = []
    for pin, other in (("hi", "lo"), ("lo", "hi")):
        sweeps += [f"alter @ipin_{pin}[acmag] = 1", f"alter @ipin_{other}[acmag] = 0", PIN_SWEEP,
                   f"let zr = real(v(vbias_{pin}))", f"let zi = imag(v(vbias_{pin}))", f"wrdata impedance_{pin}.dat zr zi"]
    nl = "\n"
    return f"""
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
{BIAS_SUPPLY.format(vdd=vdd)}
{oscillator("", band, vdd)}
Vcontrol vctrl 0 {vctrl:.4f}
Ipin_hi 0 vbias_hi dc 0 ac 1
Ipin_lo 0 vbias_lo dc 0 ac 0
{SOLVER}
.control
set wr_singlescale
set wr_vecnames
{nl.join(sweeps)}
.endc
"""


@dataclass
class VaractorResponse:
    """How a control step reaches the tank. share is the part of the change at the fast part's end that
    comes at once, and immediate_share the part of the change at DC. slow_share is what the bias pins
    take back until their filters give it back with slow_tau_s."""
    share: float
    tau_s: float
    slow_share: float
    slow_tau_s: float

    @property
    def immediate_share(self):
        return self.share * (1 - self.slow_share)

    def varactor(self):
        return Varactor(immediate_share=self.immediate_share, tau_s=self.tau_s, slow_share=self.slow_share,
                        slow_tau_s=self.slow_tau_s)


def lead_in(time, frequency):
    """Cycles that end before the control step and start inside the measuring window."""
    period = 1 / frequency
    return (time - period / 2 >= WINDOW_NS[0] * 1e-9) & (time + period / 2 <= STEP_AT_NS * 1e-9)


def varactor_delay(corner, band, vctrl):
    """Share of a control step that moves the tank at once, the time constant of the rest, and the share
    that the varactor bias pins hold for their filters' time constant."""
    steps = {"step_up": STEP_V, "step_down": -STEP_V}
    pins = {"pin_hi": (PIN_STEP_V, 0.0), "pin_lo": (0.0, PIN_STEP_V)}
    print(f"vco: control steps of {STEP_V * 1e3:g} mV each way at band {band}, {vctrl:.3f} V (runs "
          f"{' and '.join(steps)}), each bias pin stepped {PIN_STEP_V * 1e3:g} mV (runs {' and '.join(pins)}) and "
          f"their impedance (run pin_impedance)", flush=True)
    jobs = [(name, spice.deck(corner, f"Oscillator control step {name}", step_deck(name, band, vctrl, step, corner)))
            for name, step in steps.items()]
    jobs += [(name, spice.deck(corner, f"Oscillator bias pin step {name}", step_deck(name, band, vctrl, 0.0, corner, step)))
             for name, step in pins.items()]
    jobs.append(("pin_impedance", spice.deck(corner, "Varactor bias pin impedance", pin_deck(band, vctrl, corner.vdd))))
    spice.run_many(corner, jobs)

    # Fit the fast part from the difference of the two steps
    data, curves = {}, {}
    for name in (*steps, *pins):
        data[name] = spice.table(corner.folder / "runs" / f"{name}.dat")
        curves[name] = tank.cycle_frequency(measure.crossings(data[name]["time"],
                                                              data[name]["v(outp)"] - data[name]["v(outn)"]))
    time, up = curves["step_up"]
    down = np.interp(time, *curves["step_down"])
    inside = (time > WINDOW_NS[0] * 1e-9) & (time < curves["step_down"][0][-1])
    share, tau, change = tank.step_response(time[inside], (up[inside] - down[inside]) / 2, STEP_AT_NS * 1e-9,
                                            STEP_GUARD_NS * 1e-9)
    print(f"vco: the step moves the tank {change / 1e6:.2f} MHz, {100 * share:.1f} % at once and the rest with a "
          f"time constant of {tau * 1e9:.2f} ns", flush=True)

    # Read each pin's move over the last nanosecond of the steps
    moves = {}
    up_time, down_time = data["step_up"]["time"], data["step_down"]["time"]
    settled = [up_time[-1] - PIN_SETTLED_NS * 1e-9, up_time[-1]]
    for pin in ("hi", "lo"):
        vector = f"v(vbias_{pin})"
        difference = data["step_up"][vector] - np.interp(up_time, down_time, data["step_down"][vector])
        moves[pin] = float(measure.cycle_means(up_time, difference, settled)[0]) / (2 * STEP_V)

    # Gain to each pin against the control steps' lead-in
    baseline = (up + down) / 2
    spread = np.abs(up - down)[lead_in(time, baseline)].max()
    gains = {}
    for pin in ("hi", "lo"):
        pin_time, pin_frequency = curves[f"pin_{pin}"]
        kept = lead_in(pin_time, pin_frequency)
        if kept.sum() < 3:
            raise measure.MeasurementError(f"run pin_{pin} holds {kept.sum()} whole cycles before the step time")
        gains[pin] = float(np.mean(pin_frequency[kept] - np.interp(pin_time[kept], time, baseline))) / PIN_STEP_V

    # Filter time constant of each pin
    constants = {}
    for pin in ("hi", "lo"):
        sweep = spice.table(corner.folder / "runs" / f"impedance_{pin}.dat")
        resistance, capacitance, constants[pin] = tank.pin_time_constant(sweep["frequency"],
                                                                         sweep["zr"] + 1j * sweep["zi"])
        print(f"vco: vbias_{pin} reads {resistance / 1e6:.3f} Mohm and {capacitance * 1e12:.2f} pF, "
              f"{constants[pin] * 1e6:.2f} us (run pin_impedance)", flush=True)

    slow, parts = tank.slow_share(change / STEP_V, moves, gains)
    slow_tau = tank.slow_time_constant(parts, constants)
    for pin in ("hi", "lo"):
        print(f"vco: vbias_{pin} moves {moves[pin] * 1e3:.2f} mV/V of step, the tank moves {gains[pin] / 1e6:.1f} "
              f"MHz/V with it, so the pin takes back {-parts[pin] / 1e6:.2f} MHz/V", flush=True)
    print(f"vco: the step's {change / STEP_V / 1e6:.1f} MHz/V once the fast part has settled is "
          f"{change / STEP_V / 1e6 - sum(parts.values()) / 1e6:.1f} MHz/V at DC, so the pins hold {100 * slow:.2f} % of "
          f"it for {slow_tau * 1e6:.2f} us and {100 * share * (1 - slow):.1f} % comes at once; the lead-ins of "
          f"the two steps differ by {spread / 1e3:.1f} kHz at most", flush=True)
    return VaractorResponse(share, tau, slow, slow_tau)


class Points:
    """Frequency, amplitude and supply power of (band, vctrl, temp, vdd) points, each simulated once."""

    def __init__(self, corner):
        self.corner = corner
        self.found = {}

    def key(self, band, vctrl, temp=None, vdd=None, vdda=None):
        temp = self.corner.temp if temp is None else temp
        vdd = self.corner.vdd if vdd is None else vdd
        vdda = vdd if vdda is None else vdda
        return (band, round(float(vctrl), 4), float(temp), float(vdd), round(float(vdda), 4))

    def run(self, keys):
        missing = sorted({key for key in keys if key not in self.found})
        names = [f"b{band}_{round(vctrl * 1e4)}_{temp:g}c_{round(vdd * 1e3)}mv" +
                 ("" if vdda == vdd else f"_a{round(vdda * 1e3)}mv") for band, vctrl, temp, vdd, vdda in missing]
        spice.run_many(self.corner, [(name, spice.deck(self.corner, f"Oscillator point {name}", point_deck(name, *key, self.corner)))
                                     for name, key in zip(names, missing)])
        start, stop = (edge * 1e-9 for edge in WINDOW_NS)
        for name, key in zip(names, missing):
            data = spice.table(self.corner.folder / "runs" / f"{name}.dat")
            time, differential = data["time"], data["v(outp)"] - data["v(outn)"]
            inside = (time >= start) & (time <= stop)
            self.found[key] = (measure.frequency(time[inside], differential[inside]),
                               measure.amplitude(time[inside], differential[inside]),
                               measure.supply_power(time, data["i(vdda)"], key[4], start, stop))
        return [self.found[key] for key in keys]

    def curve(self, band, temp=None, vdd=None):
        vdd = self.corner.vdd if vdd is None else vdd
        vctrls = control_points(vdd)
        frequencies = [found[0] for found in self.run([self.key(band, v, temp, vdd) for v in vctrls])]
        return vctrls, np.array(frequencies)


def ac_deck(vdd, bands=BANDS, capacitance=True):
    """Loop gain of each band at the middle tap, and vctrl capacitance at both ends of the range."""
    lines = [f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vdd}", BIAS_SUPPLY.format(vdd=vdd)]
    for band in bands:
        for state in ("on", "off"):
            s = f"_b{band}_{state}"
            lines += [oscillator(s, band, vdd, state == "on"), f"Vcontrol{s} vctrl{s} 0 {vdd / 2}",
                      f"Itest{s} outn{s} outp{s} dc 0 ac 1"]
    ends = (("low", 0.3), ("high", vdd - 0.3)) if capacitance else ()
    for end, vctrl in ends:
        s = f"_{end}"
        lines += [oscillator(s, 3, vdd), f"Vcontrol{s} vctrl{s} 0 dc {vctrl} ac 1"]
    impedances = []
    for band in bands:
        for state in ("on", "off"):
            s = f"_b{band}_{state}"
            impedances += [f"let zr{s} = real(v(outp{s}) - v(outn{s}))", f"let zi{s} = imag(v(outp{s}) - v(outn{s}))"]
    names = " ".join(f"zr_b{band}_{state} zi_b{band}_{state}" for band in bands for state in ("on", "off"))
    probe = spice.capacitance_probe({f"cvctrl_{end}": f"vcontrol_{end}" for end, _ in ends}) if ends else ""
    nl = "\n"
    return f"""
{nl.join(lines)}
{SOLVER}
.control
set wr_singlescale
set wr_vecnames
{SWEEP}
{nl.join(impedances)}
wrdata tank_impedance.dat {names}
{probe}
.endc
"""


def loop_gains(corner, bands=BANDS, capacitance=True):
    # Loop gain is the pair's negative conductance over the tank's loss conductance at resonance, from
    # the impedance across the tank with the core biased and with its ibias grounded.
    log = spice.run(corner, "ac", spice.deck(corner, "Oscillator loop gain and control capacitance",
                                             ac_deck(corner.vdd, bands, capacitance)))
    data = spice.table(corner.folder / "runs" / "tank_impedance.dat")
    gains = []
    for band in bands:
        y = {state: 1 / (data[f"zr_b{band}_{state}"] + 1j * data[f"zi_b{band}_{state}"]) for state in ("on", "off")}
        gains.append(tank.loop_gain(data["frequency"], y["on"], y["off"])[1])
    return gains, spice.measures(log, ["cvctrl_low", "cvctrl_high"]) if capacitance else {}


def nearest_band(points, start, temp, vdd):
    """Band whose middle-tap frequency is nearest the target, walked from start toward the target.
    Middle-tap frequency rises with the band code, so the walk stops at the first band that is no nearer."""
    def middle(band):
        return points.run([points.key(band, vdd / 2, temp, vdd)])[0][0]

    best, found = start, middle(start)
    step = 1 if found < TARGET else -1
    while best + step in BANDS:
        frequency = middle(best + step)
        if abs(frequency - TARGET) >= abs(found - TARGET):
            break
        best, found = best + step, frequency
    return best


def calibrate(points, band, temp, vdd):
    """Control voltage at which the band gives the target, from the control points that bracket it.
    The search walks the grid outward from the middle tap."""
    vctrls = control_points(vdd)
    index = POINTS // 2
    tried = {index: points.run([points.key(band, vctrls[index], temp, vdd)])[0][0]}
    step = 1 if tried[index] < TARGET else -1
    while 0 <= index + step < POINTS and (tried[index] < TARGET) == (step > 0):
        index += step
        tried[index] = points.run([points.key(band, vctrls[index], temp, vdd)])[0][0]
    order = sorted(tried)
    return tank.crossing(vctrls[order], np.array([tried[k] for k in order]), TARGET)


def drift(points, start):
    """Calibrate at one end of temperature and supply, hold band and vctrl, and move to the other end.
    Returns the shift and the reach left past the target there."""
    conditions = {"cold": COLD, "hot": HOT}
    others = {"cold": "hot", "hot": "cold"}

    # Choose and calibrate a band at each end
    print("drift: band nearest the target at both ends", flush=True)
    chosen = {label: nearest_band(points, start, *condition) for label, condition in conditions.items()}
    print(f"drift: band {chosen['cold']} chosen cold, band {chosen['hot']} hot", flush=True)

    held = {label: calibrate(points, chosen[label], *conditions[label]) for label in conditions}
    points.run([points.key(chosen[label], held[label], *conditions[where]) for label in conditions for where in conditions])

    # Move each calibration to the other end
    calibrated, moved = {}, {}
    for label, condition in conditions.items():
        calibrated[label] = points.run([points.key(chosen[label], held[label], *condition)])[0][0]
        moved[label] = points.run([points.key(chosen[label], held[label], *conditions[others[label]])])[0][0]

    # Read the end of the range that the loop would correct toward
    ends = {}
    for label in conditions:
        temp, vdd = conditions[others[label]]
        index = -1 if tank.correction_end(TARGET, moved[label]) == "high" else 0
        ends[label] = points.key(chosen[label], control_points(vdd)[index], temp, vdd)
    points.run(list(ends.values()))

    shifts, margins = [], []
    for label in conditions:
        end = points.run([ends[label]])[0][0]
        shifts.append(moved[label] - calibrated[label])
        margins.append(tank.reach_margin(end, TARGET, moved[label]))
        print(f"drift: band {chosen[label]} held at {held[label]:.3f} V gives {calibrated[label] / 1e9:.4f} GHz {label} "
              f"and {moved[label] / 1e9:.4f} GHz {others[label]}", flush=True)
    return max(abs(shift) for shift in shifts), min(margins)


def pair_drift(points, band, vctrls, frequency):
    """Largest shift at fixed band and vctrl over the four pairs of temperature and supply ends, with the
    band held where its middle tap lies DRIFT_OFFSET below and above the frequency held."""
    held = tank.held_points(vctrls, frequency, DRIFT_OFFSET)
    ends = [(temp, vdd) for temp in TEMPERATURE_ENDS for vdd in SUPPLY_ENDS]
    print(f"drift: band {band} held at {held[0]:.3f} and {held[1]:.3f} V at {len(ends)} ends of temperature and supply",
          flush=True)
    found = points.run([points.key(band, vctrl, temp, vdd) for vctrl in held for temp, vdd in ends])
    shifts = []
    for k, vctrl in enumerate(held):
        frequencies = {end: value[0] for end, value in zip(ends, found[k * len(ends):(k + 1) * len(ends)])}
        shifts.append(tank.pair_drift(frequencies))
        print(f"drift: at {vctrl:.3f} V " + ", ".join(f"{frequencies[end] / 1e9:.4f} GHz at {end[0]:g} C and {end[1]:g} V"
                                                        for end in ends) + f"; worst pair {shifts[-1] / 1e6:.1f} MHz",
              flush=True)
    return max(shifts)


def supply_pushing(points, band, vctrl):
    """|df/dvdda| at the lock point, vdda and the bias cell's supply moved PUSH_V each way."""
    vdd = points.corner.vdd
    low, high = (found[0] for found in points.run([points.key(band, vctrl, vdda=vdd + shift) for shift in (-PUSH_V, PUSH_V)]))
    gain = tank.pushing(low, high, PUSH_V)
    print(f"vco: band {band} at {vctrl:.3f} V gives {low / 1e9:.4f} GHz at vdda {vdd - PUSH_V:.2f} V and "
          f"{high / 1e9:.4f} GHz at {vdd + PUSH_V:.2f} V, {gain / 1e6:.1f} MHz/V", flush=True)
    return gain


def main():
    corner = spice.corner()
    points = Points(corner)
    vctrls = control_points(corner.vdd)
    print(f"vco: corner {corner.name}, {len(BANDS)} bands at {POINTS} control voltages from {vctrls[0]:.2f} "
          f"to {vctrls[-1]:.2f} V", flush=True)

    # Tune every band
    found = np.array(points.run([points.key(band, v) for band in BANDS for v in vctrls])).reshape(len(BANDS), POINTS, 3)
    frequency, swing, power = found[:, :, 0], found[:, :, 1], found[:, :, 2]

    # Write the tuning table
    with open(corner.folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "amplitude_v"])
        for band in BANDS:
            for k, vctrl in enumerate(vctrls):
                writer.writerow([band, f"{vctrl:.4f}", f"{frequency[band, k] / 1e9:.5f}", f"{swing[band, k]:.4f}"])

    # Pick the band nearest the target at the middle tap
    figures = [tank.tuning(vctrls, frequency[band]) for band in BANDS]
    lock_band = int(np.argmin([abs(band["middle"] - TARGET) for band in figures]))

    print("vco: loop gain and vctrl capacitance", flush=True)
    gains, capacitance = loop_gains(corner)
    lock_vctrl = tank.crossing(vctrls, frequency[lock_band], TARGET)
    pushing = supply_pushing(points, lock_band, lock_vctrl)
    varactor = varactor_delay(corner, lock_band, lock_vctrl)
    shift = pair_drift(points, lock_band, vctrls, frequency[lock_band])
    _, margin = drift(points, lock_band)

    # Report the locked rows, then one value a band
    spice.report("f_low_ghz", frequency[0, 0] / 1e9)
    spice.report("f_high_ghz", frequency[-1, -1] / 1e9)
    spice.report("overlap_pct", measure.overlap_pct([(curve.min(), curve.max()) for curve in frequency]))
    for name, values in (
        ("f_mid_ghz", [band["middle"] / 1e9 for band in figures]),
        ("reach_below_mhz", [band["below"] / 1e6 for band in figures]),
        ("reach_above_mhz", [band["above"] / 1e6 for band in figures]),
        ("kvco_max_mhz_per_v", [band["kvco_max"] / 1e6 for band in figures]),
        ("slope_error_pct", [band["slope_error_pct"] for band in figures]),
        ("amplitude_v", swing.min(axis=1)),
        ("loop_gain", gains),
        ("vco_power_mw", power[:, POINTS // 2] * 1e3),
    ):
        for value in values:
            spice.report(name, value)
    spice.report("cvctrl_low_ff", capacitance["cvctrl_low"] * 1e15)
    spice.report("cvctrl_high_ff", capacitance["cvctrl_high"] * 1e15)

    # Report the lock point and the drift
    spice.report("lock_band", lock_band)
    spice.report("lock_vctrl_v", lock_vctrl)
    spice.report("kvco_lock_mhz_per_v", tank.slope_at(vctrls, frequency[lock_band], TARGET) / 1e6)
    spice.report("supply_pushing_mhz_per_v", pushing / 1e6)
    spice.report("varactor_share", varactor.share)
    spice.report("varactor_tau_ns", varactor.tau_s * 1e9)
    spice.report("varactor_slow_share", varactor.slow_share)
    spice.report("varactor_slow_tau_us", varactor.slow_tau_s * 1e6)
    spice.report("drift_mhz", shift / 1e6)
    spice.report("drift_margin_mhz", margin / 1e6)


if __name__ == "__main__":
    main()
