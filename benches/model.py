"""Loop model bench"""

import importlib
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from benches import pfdcp, vco
from fintank.model import edge
from fintank import fit, measure, pump, spice
from fintank.model.parameters import (BANDS, CODES, BandTuning, Detector, Divider, Filter, LoopParameters, Varactor,
                                      ParameterError, Pump, Tuning)

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
RATIO = 32
TARGET = RATIO * REFERENCE
CURVE_POINTS = 5
# Same window as the vco bench, late enough for the varactor gate bias to settle
FREQUENCY_WINDOW = (2.2e-9, 4.0e-9)
FREQUENCY_STOP = 4.05e-9
STEP = 3e-12
# The temperature ends run at the vco bench's 2 ps. At 3 ps the cold end of ss devices with bcs
# passives stopped on "Timestep too small" at band0 after 0.78 ns, with the former bias cell too.
TEMPERATURE_STEP = 2e-12
CHAIN_STOP = 10.6e-9
CHAIN_FROM = 4e-9

# Detector runs: lock cycles, then fb stepped outward on each side of the window, first at the coarse
# offsets and then on the 5 ps grid between the two coarse offsets that bracket each edge. The grid
# runs to 350 ps, since fb's divider inverter reaches the pins later than ref's kit buffer, and at
# slow no programmed lead up to 300 ps raised window_fail.
PFD_CODE = 8
LOCK_CYCLES = 4
WINDOW_GRID = np.arange(200e-12, 350.1e-12, 5e-12)
COARSE_OFFSETS = WINDOW_GRID[5:-1:5]

# Filter sweep, and the frequency at which the preset path is read
FILTER_SWEEP = (1e4, 1e9)
FILTER_POINTS_PER_DECADE = 10

# Forced cases
CASE_SHIFT = 88e6
CASE_MARGIN = 60e6

# Temperature ramp after calibration: the specification's ends, a ramp far faster than a die
# heats, so that the loop's tracking error shows, and the control range of the tuning curves
COLD, HOT = -40.0, 125.0
RAMP_SETTLE_CYCLES = 100
RAMP_CYCLES = 1500
RAMP_HOLD_CYCLES = 500
CONTROL_MARGIN = 0.3

# Band search: 128 reference cycles of fb counted on both edges, and the reset value of half_step
SEARCH_COUNT = 256
HALF_STEP_RESET = 2


class BenchError(RuntimeError):
    pass


@dataclass
class Measured:
    """What measure_and_fit saw, beside the parameters, with the run behind each value."""
    band: int
    vctrl_lock: float
    reachable: list
    preset_ohm: float
    pump_capacitance_f: float
    core_capacitance_f: float
    mismatch_pct: float
    mismatch_code: int
    window_lag_s: float
    window_lead_s: float
    chain_frequency_hz: float
    runs: dict = field(default_factory=dict)


def log(text):
    print(text, flush=True)


def helper(module, name):
    """A function of another bench. A bench or function not written yet fails the run."""
    try:
        found = importlib.import_module(module)
    except ModuleNotFoundError as error:
        raise BenchError(f"{module} is not written yet ({error}), so this bench has no figure from it") from error
    # A name that the module imports (such as fintank's measure module) is not its function
    function = getattr(found, name, None)
    if not callable(function) or getattr(function, "__module__", None) != module:
        raise BenchError(f"{module} has no {name}() yet, so this bench has no figure from it")
    return function


# Deck pieces

def controls(pins, vdd):
    """Static logic pins, each through a 1 kohm driver, as {pin: level}."""
    return "\n".join(f"V{pin}_source {pin}_source 0 {vdd if level else 0}\nR{pin} {pin}_source {pin} 1k"
                     for pin, level in pins.items())


def bias(loads):
    """The bias cell with pd low, its outputs on the top level's wires, and every output that no
    block in the deck receives into a diode of the receiving block's size."""
    lines = ["Xbias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias",
             "Vpd_source pd_source 0 0", "Rpd pd_source pd 1k"]
    for pin in ("ibias_vco", "ibias_div", "icp_ref", "ibias_drv"):
        lines.append(f"Cwire_{pin} {pin} 0 40f")
        if pin not in loads:
            size = "w=16u l=4u ng=4" if pin == "icp_ref" else "w=4u l=1u"
            lines.append(f"Xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos {size}")
    lines += [f"Cwire_{pin} {pin} 0 40f" for pin in ("vbias_hi", "vbias_lo")]
    lines += [f"Cwire_{tap} {tap} 0 10f" for tap in ("vtap_lo", "vtap_mid", "vtap_hi")]
    return "\n".join(lines)


def oscillator(band, vdd, chain=False):
    """Coil, core, divider and driver on the tank, fed by the bias cell. With chain, the converter
    and the TSPC divider follow to fb, which the detector and the controller's flip-flop load."""
    lines = [
        controls({f"band{bit}": band >> bit & 1 for bit in range(3)}, vdd),
        bias({"ibias_vco", "ibias_div", "ibias_drv"}),
        f"Vdda vdda 0 {vdd}",
        f"Vddd vddd 0 {vdd}",
        "Xcoil tankp tankn vdda coil",
        "Xcore tankp tankn vctrl band0 band1 band2 ibias_vco vbias_hi vbias_lo vdda 0 vco_core",
        "Cwire_tankp tankp 0 20f",
        "Cwire_tankn tankn 0 20f",
        "Cwire_vctrl vctrl 0 20f",
        "Xdivider tankp tankn div2p div2n ibias_div vddd 0 div2_cml",
        "Cwire_div2p div2p 0 6f",
        "Cwire_div2n div2n 0 6f",
        "Xdriver tankp tankn clk_p clk_n ibias_drv vddd 0 out_driver",
        "Cclk_p clk_p 0 150f",
        "Cclk_n clk_n 0 150f",
        "Ikick tankp tankn pwl(0 0 10p 1m 60p 1m 70p 0)",
    ]
    if chain:
        lines += [
            "Xconvert div2p div2n div2_clk vddd 0 cml2cmos",
            "Cwire_div2_clk div2_clk 0 4f",
            "Xtspc div2_clk fb vddd 0 div16_tspc",
            "Cwire_fb fb 0 20f",
            "Cflop_fb fb 0 5f",
            # The detector's own pins on fb, with ref held low by a kit buffer
            "Xpfd ref fb up upb dn dnb window_fail vddd 0 pfd",
            # Start the detector's flip-flops clear, as the detector run does. Without it the operating
            # point fails at slow, because nothing else settles their state with ref held low.
            ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0",
            "Xref_buffer ref ref_source vddd 0 sg13g2_buf_4",
            "Vref_source ref_source 0 0",
            spice.TSPC_TIES,
        ]
    else:
        # Estimated input of the CML to CMOS converter
        lines += ["Cconvert_p div2p 0 20f", "Cconvert_n div2n 0 20f"]
    return "\n".join(lines)


def transient(name, stop, vectors, step=STEP):
    return f"""
.tran {step:.3g} {stop:.4e} 0 {step:.3g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {' '.join(vectors)}
.endc
"""


def curve_deck(name, band, vdd, vctrl, step=STEP):
    """One band at a held control voltage, as the vco bench holds it."""
    return f"""
{oscillator(band, vdd)}
Vcontrol vctrl_source 0 {vctrl:.4f}
Rcontrol vctrl_source vctrl 100
{transient(name, FREQUENCY_STOP, ["v(tankp)", "v(tankn)"], step)}
"""


def chain_deck(name, band, vdd, vctrl):
    """The tank at the lock point through the whole divider chain to fb."""
    vectors = ["v(tankp)", "v(tankn)", "v(div2p)", "v(div2n)", "v(div2_clk)", "v(xtspc.stage1_q)",
               "v(xtspc.stage2_q)", "v(xtspc.stage3_q)", "v(xtspc.stage4_q)", "v(fb)"]
    return f"""
{oscillator(band, vdd, chain=True)}
Vcontrol vctrl_source 0 {vctrl:.4f}
Rcontrol vctrl_source vctrl 100
{transient(name, CHAIN_STOP, vectors)}
"""


def core_load_deck(band, vdd, vctrl):
    """The core's small-signal load on vctrl at the lock point, biased by the bias cell."""
    return f"""
{oscillator(band, vdd)}
Vcontrol vctrl 0 dc {vctrl:.4f} ac 1
.control
{spice.capacitance_probe({"core_vctrl_c": "vcontrol"})}
.endc
"""


def filter_deck(name, vdd):
    """The loop filter alone with preset 00, probed at vctrl, and a second copy with preset 10, whose
    R-C1 node takes a test current. Each copy has its own bias cell for its taps."""
    copies = []
    for copy, preset in (("free", (0, 0)), ("preset", (0, 1))):
        text = "\n".join([bias(set()), controls({"preset0": preset[0], "preset1": preset[1]}, vdd),
                          "Xfilter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda 0 loop_filter"])
        copies.append(rename(text, f"_{copy}"))
    free, preset = copies
    return f"""
Vdda vdda 0 {vdd}
{free}
Vprobe vctrl_free 0 dc {vdd / 2:.4f} ac 1
{preset}
Itest 0 xfilter_preset.zero dc 0 ac 1
.control
op
let tap_lo = v(vtap_lo_free)
let tap_mid = v(vtap_mid_free)
let tap_hi = v(vtap_hi_free)
print tap_lo tap_mid tap_hi
ac dec {FILTER_POINTS_PER_DECADE} {FILTER_SWEEP[0]:g} {FILTER_SWEEP[1]:g}
let z_real = real(v(vctrl_free) / -i(vprobe))
let z_imag = imag(v(vctrl_free) / -i(vprobe))
let preset_real = real(v(xfilter_preset.zero))
set wr_singlescale
set wr_vecnames
wrdata {name}.dat z_real z_imag preset_real
.endc
"""


NETS = ("pd", "pd_source", "ibias_vco", "ibias_div", "icp_ref", "ibias_drv", "vbias_hi", "vbias_lo", "vtap_lo", "vtap_mid",
        "vtap_hi", "vctrl", "preset0", "preset1", "preset0_source", "preset1_source")


def rename(text, suffix):
    """Suffix the nets of one copy of the bias cell and filter, and its element names."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        words[0] += suffix
        words = [word + suffix if word in NETS else word for word in words]
        lines.append(" ".join(words))
    return "\n".join(lines)


def pump_deck(name, vdd, vctrl):
    """Up and down currents of every code into vctrl held at the lock point, then the pump's own load
    on vctrl with cp_en high and both main switches off, at the lowest and highest code."""
    # Sweep the code through its bits, because a DC sweep starts each code from the last one's
    # solution and converges far faster than an operating point from scratch.
    bits = "\n".join(f"Bcode{bit} code{bit} 0 v = {vdd} * (floor(v(select) / {2 ** bit} + 0.01) - "
                     f"2 * floor(v(select) / {2 ** (bit + 1)} + 0.01))" for bit in range(4))

    def switches(up, upb, dn, dnb):
        return "\n".join(f"alter @V{pin}[dc] = {vdd if level else 0}" for pin, level in
                         (("up", up), ("upb", upb), ("dn", dn), ("dnb", dnb)))

    loads = "\n".join(f"""alter @Vselect[dc] = {code}
ac lin 1 1e6 1e6
let pump_vctrl_c_{code} = -imag(i(vvctrl)) / (2 * pi * 1e6)
print pump_vctrl_c_{code}""" for code in (0, CODES - 1))
    return f"""
Vdda vdda 0 {vdd}
{bias({"icp_ref"})}
Xcp up upb dn dnb code0 code1 code2 code3 cp_en icp_ref pump_out vdda 0 cp
Vsense pump_out vctrl 0
Vvctrl vctrl 0 dc {vctrl:.4f} ac 1
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vselect select 0 0
{bits}
Ven cp_en 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
{switches(1, 0, 0, 1)}
dc Vselect 0 {CODES - 1} 1
let up = i(vsense)
wrdata {name}_up.dat up
{switches(0, 1, 1, 0)}
dc Vselect 0 {CODES - 1} 1
let down = -i(vsense)
wrdata {name}_down.dat down
{switches(0, 1, 0, 1)}
{loads}
.endc
"""


def detector_program(lag=(), lead=(), lock=LOCK_CYCLES):
    """fb offset of every reference cycle, and whether the cycle is a tested one, whose flag counts.

    The lock cycles come first, then the lag offsets and the lead offsets outward, each side followed
    by a cycle in lock that clears the flag and samples the side's last one. The flag depends on the
    previous cycle's offset too (by about 10 ps on the lead side at slow), so each tested offset
    follows its neighbour 5 ps nearer lock on the grid, as in a sweep of the whole grid. A lead-in
    cycle at that neighbour is put in wherever the previous cycle is not already there.
    """
    spacing = WINDOW_GRID[1] - WINDOW_GRID[0]
    program, tested = [0.0] * lock, [False] * lock
    for sign, offsets in ((1, lag), (-1, lead)):
        if not len(offsets):
            continue
        for offset in sorted(float(offset) for offset in offsets):
            before = offset - spacing if offset > WINDOW_GRID[0] + spacing / 100 else 0.0
            if not program or abs(program[-1] - sign * before) > spacing / 100:
                program.append(sign * before)
                tested.append(False)
            program.append(sign * offset)
            tested.append(True)
        program.append(0.0)
        tested.append(False)
    return np.array(program), np.array(tested)


def detector_deck(name, vdd, vctrl, program):
    """The PFD driving the pump (code PFD_CODE) into the loop filter, every reference from the bias
    cell, with the clocks and pin loads of the pfdcp bench, and fb offset by program cycle by cycle."""
    stop = 1e-9 + len(program) * PERIOD
    codes = {f"code{bit}": PFD_CODE >> bit & 1 for bit in range(4)}
    return f"""
Xpfd ref fb up upb dn dnb window_fail vddd 0 pfd
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
Vddd vddd 0 {vdd}
Vdda vdda 0 {vdd}
{pfdcp.clocks(vdd, program)}
Cwire_up up 0 6f
Cwire_upb upb 0 6f
Cwire_dn dn 0 6f
Cwire_dnb dnb 0 6f
{bias({"icp_ref"})}
{controls({**codes, "cp_en": 1, "preset0": 0, "preset1": 0}, vdd)}
Xcp up upb dn dnb code0 code1 code2 code3 cp_en icp_ref vctrl vdda 0 cp
Xfilter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda 0 loop_filter
Cwire_vctrl vctrl 0 20f
.ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f}
.tran 5p {stop:.5e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ref) v(fb) v(upb) v(dn) v(window_fail)
.endc
"""


# Measurements

def run_jobs(corner, jobs, slots):
    """Run (name, text) decks side by side on slots workers and return their logs in order."""
    with ThreadPoolExecutor(slots) as pool:
        return list(pool.map(lambda job: spice.run(corner, *job), jobs))


def table(corner, name):
    return spice.table(corner.folder / "runs" / f"{name}.dat")


def tank_frequency(data):
    time, difference = data["time"], data["v(tankp)"] - data["v(tankn)"]
    inside = (time >= FREQUENCY_WINDOW[0]) & (time <= FREQUENCY_WINDOW[1])
    return measure.frequency(time[inside], difference[inside])


def ladder_taps(corner):
    """The bias ladder's three taps from the filter run, whose impedance loop_filter() reads later."""
    log("model: runs filter")
    found = spice.measures(spice.run(corner, "filter", spice.deck(corner, "Loop filter", filter_deck("filter", corner.vdd))),
                           ["tap_lo", "tap_mid", "tap_hi"])
    taps = [found["tap_lo"], found["tap_mid"], found["tap_hi"]]
    log(f"filter: ladder taps {taps[0]:.4f}, {taps[1]:.4f} and {taps[2]:.4f} V (run filter)")
    return taps


def middle_taps(corner, slots):
    """The ladder taps, then every band's frequency with vctrl held at the middle tap."""
    taps = ladder_taps(corner)

    # Hold vctrl at the tap rather than preset the filter, because the 28 pF filter about doubles the cost
    # of each run. The model ties vctrl to the tap while preset, so the frequency at the tap is its figure.
    names = [f"middle_b{band}" for band in range(BANDS)]
    jobs = [(name, spice.deck(corner, f"Band {band} at the middle tap", curve_deck(name, band, corner.vdd, taps[1])))
            for band, name in enumerate(names)]
    log(f"model: runs {names[0]} to {names[-1]}, vctrl held at {taps[1]:.4f} V")
    run_jobs(corner, jobs, slots)
    frequencies = []
    for band, name in enumerate(names):
        frequencies.append(tank_frequency(table(corner, name)))
        log(f"tuning: band {band}, {frequencies[-1] / 1e9:.4f} GHz at the middle tap (run {name})")
    return frequencies, taps


def loop_filter(corner):
    """R, C1 and C2 from the free filter's impedance, and the preset path's resistance."""
    data = table(corner, "filter")
    impedance = data["z_real"] + 1j * data["z_imag"]
    r_ohm, c1_f, c2_f = fit.filter_rc(data["frequency"], impedance)
    preset_ohm = float(data["preset_real"][0])
    if not 0 < preset_ohm < 1e6:
        raise BenchError(f"preset path reads {preset_ohm:.4g} ohm")
    log(f"filter: R {r_ohm / 1e3:.3f} kohm, C1 {c1_f * 1e12:.3f} pF, C2 {c2_f * 1e15:.1f} fF fitted from "
        f"{data['frequency'][0]:g} to {data['frequency'][-1]:g} Hz with preset 00; preset path "
        f"{preset_ohm / 1e3:.3f} kohm with preset 10 at {data['frequency'][0]:g} Hz (run filter)")
    return r_ohm, c1_f, c2_f, preset_ohm


def curve_points(vdd, tap):
    """Control voltages of a tuning curve, evenly spaced from 0.3 V to vdd - 0.3 V but for the middle
    one, which sits at the ladder's middle tap so that the band's middle-tap run can serve as it."""
    vctrls = np.linspace(0.3, vdd - 0.3, CURVE_POINTS)
    vctrls[CURVE_POINTS // 2] = tap
    if np.any(np.diff(vctrls) <= 0):
        raise BenchError(f"the middle tap at {tap:.4f} V does not lie between the curve's neighbouring points")
    return vctrls


def curves(corner, bands, slots, taps, middle=()):
    """Tuning curves of bands. A band whose middle-tap frequency middle holds takes it as its point at
    the tap instead of a run of its own."""
    vctrls = curve_points(corner.vdd, taps[1])
    at_tap = CURVE_POINTS // 2
    jobs = []
    for band in bands:
        for k, vctrl in enumerate(vctrls):
            if k == at_tap and band < len(middle):
                continue
            name = f"curve_b{band}_{k}"
            jobs.append((name, spice.deck(corner, f"Band {band} at {vctrl:.3f} V", curve_deck(name, band, corner.vdd, vctrl))))
    log(f"model: runs {', '.join(name for name, _ in jobs)}")
    run_jobs(corner, jobs, slots)
    found = {}
    for band in bands:
        frequencies = [middle[band] if k == at_tap and band < len(middle) else
                       tank_frequency(table(corner, f"curve_b{band}_{k}")) for k in range(CURVE_POINTS)]
        found[band] = (list(vctrls), frequencies)
        runs = f"runs curve_b{band}_* and middle_b{band}" if band < len(middle) else f"runs curve_b{band}_*"
        log(f"tuning: band {band} curve " + ", ".join(f"{f / 1e9:.4f}" for f in frequencies)
            + f" GHz at " + ", ".join(f"{v:.4f}" for v in vctrls) + f" V ({runs})")
    return found


def reachable(tuning, low, high):
    """Bands whose curve, measured or borrowed from the nearest measured band, holds the target."""
    return [band for band in range(BANDS)
            if tuning.frequency(band, low) <= TARGET <= tuning.frequency(band, high)]


def lock_voltage(tuning, band, low, high):
    return float(brentq(lambda v: float(tuning.frequency(band, v)) - TARGET, low, high, xtol=1e-6))


def tuning_of(corner, middle, taps, slots, nearest=False):
    """Tuning with curves of the bands that the target can fall in; a band that only a borrowed curve
    reaches gets its own curve measured too. With nearest set, the band nearest the target at the middle
    tap is measured first, and alone when its own curve reaches the target, since the lock point then
    lies in it whatever the other bands do."""
    low, high = 0.3, corner.vdd - 0.3
    chosen = fit.curve_bands(middle, TARGET)
    if nearest:
        measured = curves(corner, chosen[:1], slots, taps, middle)
        tuning = Tuning(taps[1], middle, measured)
        if tuning.frequency(chosen[0], low) <= TARGET <= tuning.frequency(chosen[0], high):
            log(f"tuning: band {chosen[0]}, the nearest at the middle tap, reaches the target, so no other "
                f"band's curve is measured")
            return tuning, chosen[:1]
        measured.update(curves(corner, chosen[1:], slots, taps, middle))
    else:
        measured = curves(corner, chosen, slots, taps, middle)
    for _ in range(BANDS):
        tuning = Tuning(taps[1], middle, measured)
        missing = [band for band in reachable(tuning, low, high) if band not in measured]
        if not missing:
            break
        log(f"tuning: the borrowed curve of band {', '.join(map(str, missing))} reaches the target, so it is measured")
        measured.update(curves(corner, missing, slots, taps, middle))
    bands = reachable(tuning, low, high)
    if not bands:
        raise BenchError(f"no band reaches {TARGET / 1e9:.1f} GHz between {low:.2f} and {high:.2f} V")
    return tuning, bands


def pump_table(corner, log_text):
    currents = {}
    for direction in ("up", "down"):
        data = table(corner, f"pump_{direction}")
        if len(data[direction]) != CODES or np.any(np.abs(data["v-sweep"] - np.arange(CODES)) > 1e-6):
            raise BenchError(f"pump sweep gave {len(data[direction])} codes, not {CODES} (run pump)")
        currents[direction] = fit.current_table(dict(enumerate(data[direction])))
    loads = spice.measures(log_text, ["pump_vctrl_c_0", f"pump_vctrl_c_{CODES - 1}"])
    return currents["up"], currents["down"], max(loads.values()), loads


def detector_cycles(corner, name, program):
    """One detector run read cycle by cycle: its data, reference edges, each cycle's fb offset and
    window flag (but the last cycle's, whose flag is sampled after the run), and the flag's rises."""
    vdd = corner.vdd
    data = table(corner, name)
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    if len(ref_edges) < len(program):
        raise BenchError(f"{len(ref_edges)} reference edges for {len(program)} cycles (run {name})")
    offsets = measure.phase_offsets(ref_edges[:len(program)], fb_edges)

    # A cycle's flag is the one sampled at the next reference edge
    flags = pump.sampled(time, data["v(window_fail)"], ref_edges[1:len(program)], vdd / 2)
    rises = measure.crossings(time, data["v(window_fail)"], vdd / 2)
    return data, ref_edges, offsets[:len(program) - 1], flags, rises


def fine_offsets(tested, flags, grid=WINDOW_GRID):
    """Grid offsets still to try on one side: those between the largest tested offset that left
    window_fail low and the smallest that raised it. A side with no such offset tries the grid's end
    too. Flags that rise inside a clear offset raise."""
    tested, flags = np.asarray(tested, dtype=float), np.asarray(flags, dtype=bool)
    if tested.shape != flags.shape or not len(tested):
        raise BenchError("need one window flag for each tested offset")
    spacing = grid[1] - grid[0]
    clear = tested[~flags].max() if (~flags).any() else grid[0] - spacing
    raised = tested[flags].min() if flags.any() else grid[-1] + spacing
    if clear > raised:
        raise BenchError(f"window_fail rose at {raised * 1e12:.1f} ps but not at {clear * 1e12:.1f} ps")
    margin = spacing / 100
    return grid[(grid > clear + margin) & (grid < raised - margin)]


def tested_side(program, tested, offsets, flags, sign):
    """Programmed offsets, measured offsets and flags of one side's tested cycles."""
    chosen = tested[:-1] & (np.sign(program[:-1]) == sign)
    return sign * program[:-1][chosen], offsets[chosen], flags[chosen]


def flag_delays(ref_edges, rises, tested):
    """Delay of each rise of window_fail after the reference edge that begins its cycle, for the
    tested cycles alone, as {cycle: delay}."""
    delays = {}
    for rise in rises:
        cycle = int(np.argmin(np.abs(ref_edges - rise)))
        if cycle < len(tested) and tested[cycle]:
            delays[cycle] = rise - ref_edges[cycle]
    return delays


def window_figures(runs):
    """Each side of the window and the flag's latest delay from the tested cycles of detector runs,
    each given as (program, tested, data, ref_edges, offsets, flags, rises)."""
    offsets, flags, delays, lag_boundary = [], [], [], None
    for program, tested, _, ref_edges, run_offsets, run_flags, rises in runs:
        cycle_delays = flag_delays(ref_edges, rises, tested)
        delays += cycle_delays.values()
        for sign in (1, -1):
            _, side_offsets, side_flags = tested_side(program, tested, run_offsets, run_flags, sign)
            offsets += list(side_offsets)
            flags += list(side_flags)
        raised = tested[:-1] & (program[:-1] > 0) & run_flags
        if raised.any():
            first = int(np.flatnonzero(raised)[np.argmin(program[:-1][raised])])
            if lag_boundary is None or program[first] < lag_boundary[0]:
                lag_boundary = (program[first], first in cycle_delays)
    lag, lead = fit.window_edges(offsets, flags)

    # The latest flag is the one on the lag side's first raised offset, so it must be seen there
    if lag_boundary is None or not lag_boundary[1]:
        raise BenchError("window_fail was already high before the first lag offset that raised it, so its "
                         "delay there is not seen (runs detector, detector_fine)")
    return lag, lead, max(delays)


def detector(corner, vctrl, window=True):
    """Reset pulse in lock, each side of the window and the flag's delay after the reference edge.

    The first run holds the lock cycles and the coarse offsets, and the second the grid offsets that
    the coarse flags leave open on each side, so the window edges are those of a sweep of the whole
    grid. Without window, only the lock cycles are run and the window holds NaN.
    """
    vdd = corner.vdd
    runs = {}

    def run(name, title, lag, lead, lock):
        program, tested = detector_program(lag, lead, lock)
        spice.run(corner, name, spice.deck(corner, title, detector_deck(name, vdd, vctrl, program)))
        runs[name] = (program, tested, *detector_cycles(corner, name, program))

    coarse = COARSE_OFFSETS if window else ()
    run("detector", "Detector, pump and filter", coarse, coarse, LOCK_CYCLES)
    _, _, data, ref_edges, offsets, _, _ = runs["detector"]
    reset = fit.reset_pulse(data["time"], vdd - data["v(upb)"], data["v(dn)"], vdd / 2, ref_edges, 1,
                            LOCK_CYCLES - 1, PERIOD)
    if not window:
        log(f"detector: up and dn overlap {reset * 1e12:.1f} ps in lock at {offsets[1] * 1e12:+.1f} ps; "
            f"lock cycles alone, so no window (run detector)")
        return reset, math.nan, math.nan, math.nan

    # Try the grid between the coarse offsets that bracket each edge
    program, tested, _, _, offsets, flags, _ = runs["detector"]
    sides = []
    for sign in (1, -1):
        programmed, _, side_flags = tested_side(program, tested, offsets, flags, sign)
        sides.append(fine_offsets(programmed, side_flags))
    log(f"detector: coarse flags leave {', '.join(f'{o * 1e12:.0f}' for o in sides[0])} ps lagging and "
        f"{', '.join(f'{o * 1e12:.0f}' for o in sides[1])} ps leading to try (runs detector, detector_fine)")
    run("detector_fine", "Detector, pump and filter, fine window steps", *sides, 1)

    lag, lead, delay = window_figures(runs.values())
    log(f"detector: up and dn overlap {reset * 1e12:.1f} ps in lock at {runs['detector'][4][1] * 1e12:+.1f} ps; "
        f"window {lag * 1e12:.1f} ps lagging and {lead * 1e12:.1f} ps leading, flag {delay * 1e12:.1f} ps "
        f"after the reference edge at the latest (runs detector, detector_fine)")
    return reset, lag, lead, delay


def divider_delay(corner):
    """Delay from the tank's falling crossing, which clocks the divide-by-2's output latch, to the
    fb rising edge that the chain makes of it, traced back stage by stage."""
    vdd = corner.vdd
    data = table(corner, "chain")
    time = data["time"]
    kept = time >= CHAIN_FROM

    def edges(vector, level, rising=True, reference=None):
        trace = data[vector] - (data[reference] if reference else 0)
        return measure.crossings(time[kept], trace[kept], level, rising)

    def both(vector, level, reference=None):
        return np.sort(np.concatenate([edges(vector, level, True, reference), edges(vector, level, False, reference)]))

    stages = [edges("v(tankp)", 0.0, False, "v(tankn)"), both("v(div2p)", 0.0, "v(div2n)"),
              edges("v(div2_clk)", vdd / 2)]
    stages += [edges(f"v(xtspc.stage{k}_q)", vdd / 2) for k in (1, 2, 3)]
    stages += [edges("v(xtspc.stage4_q)", vdd / 2, False), edges("v(fb)", vdd / 2)]
    delay = fit.path_delay(stages)
    difference = data["v(tankp)"] - data["v(tankn)"]
    frequency = measure.frequency(time[kept], difference[kept])
    log(f"divider: {delay * 1e12:.1f} ps from the tank to fb over {len(stages[-1])} fb edges, tank at "
        f"{frequency / 1e9:.4f} GHz (run chain)")
    return delay, frequency


def start_up(corner):
    found = helper("benches.startup", "measure")(corner)
    startup_s, free_running_hz = startup_figures(found)
    before = ("runs at the tank's rate from the start, since it made no whole period before the tank"
              if found.get("free_running_from_tank") else "free-runs before the tank")
    log(f"startup: {startup_s * 1e9:.1f} ns, fb {before}, {free_running_hz / 1e6:.1f} MHz (benches.startup)")
    return startup_s, free_running_hz


def band_curve(corner, band, slots):
    """The filter run and one band's tuning curve, for a loop that is already running in that band."""
    taps = ladder_taps(corner)
    tuning = BandTuning(band, *curves(corner, [band], slots, taps)[band])

    # Check that the band reaches the target before the root search
    low, high = (float(tuning.frequency(band, v)) for v in (0.3, corner.vdd - 0.3))
    if not low <= TARGET <= high:
        raise BenchError(f"band {band} runs from {low / 1e9:.4f} to {high / 1e9:.4f} GHz between 0.30 and "
                         f"{corner.vdd - 0.3:.2f} V, so it never reaches {TARGET / 1e9:.1f} GHz")
    return tuning, taps


def measure_and_fit(corner):
    """Measure every block at the corner and fit the loop parameters. Returns them and a Measured.

    The start-up runs go in the background from the start, because the oscillator run is the longest.
    They share the ngspice slots with the block runs.
    """
    with ThreadPoolExecutor(1) as background:
        startup = background.submit(start_up, corner)
        parameters, measured = measure_blocks(corner, spice.workers())
        startup_s, free_running_hz = startup.result()
    parameters.startup_s = startup_s
    parameters.divider.free_running_fb_hz = free_running_hz
    return parameters, measured


def measure_blocks(corner, slots, band=None, linear=False, window=True):
    """Every block's figures but the start-up's, which the parameters hold as zero until it is in.
    With band given, only that band's tuning curve is measured, and no middle tap. With linear set,
    only what the linear view takes is measured, and the detector and divider hold NaN. Without
    window, the detector run holds the lock cycles alone, for the reset pulse, and the window and
    its delay hold NaN."""
    vdd = corner.vdd
    log(f"model: corner {corner.name}, {vdd} V, {corner.temp} C, {slots} ngspice slots shared with the start-up runs")

    # Middle taps and the filter
    if band is None:
        middle, taps = middle_taps(corner, slots)
    else:
        tuning, taps = band_curve(corner, band, slots)
    r_ohm, c1_f, c2_f, preset_ohm = loop_filter(corner)

    # Tuning curves and the lock point
    if band is None:
        tuning, bands = tuning_of(corner, middle, taps, slots, nearest=linear)
        band = min(bands, key=lambda b: abs(middle[b] - TARGET))
    else:
        bands = [band]
    vctrl = lock_voltage(tuning, band, 0.3, vdd - 0.3)
    log(f"tuning: {TARGET / 1e9:.1f} GHz falls in bands {', '.join(map(str, bands))}; band {band} reaches it "
        f"at {vctrl:.4f} V with {tuning.gain(band, vctrl) / 1e6:.0f} MHz/V (curve runs of band {band})")

    # Pump, loads, varactor, detector and divider at the lock point
    # The detector's two runs go first, because the second waits for the first. The varactor's runs are
    # those of the vco bench, on its oscillator deck.
    jobs = [("pump", spice.deck(corner, "Pump currents and load", pump_deck("pump", vdd, vctrl))),
            ("core_load", spice.deck(corner, "Core load on vctrl", core_load_deck(band, vdd, vctrl)))]
    if not linear:
        jobs.insert(0, ("chain", spice.deck(corner, "Divider chain", chain_deck("chain", band, vdd, vctrl))))
    # The linear view keeps the plan's varactor figures (0.81 at once, 5 ns), which give a little less
    # phase margin than the measured ones, to save the step runs at every corner and fault.
    tasks = [lambda: detector(corner, vctrl, window)] if not linear else []
    tasks.append((lambda: vco.varactor_delay(corner, band, vctrl)) if not linear else (lambda: None))
    tasks += [lambda job=job: spice.run(corner, *job) for job in jobs]
    log(f"model: runs {'detector, step_up, step_down, pin_hi, pin_lo, pin_impedance, ' if not linear else ''}"
        f"{', '.join(name for name, _ in jobs)} at {vctrl:.4f} V")
    with ThreadPoolExecutor(slots) as pool:
        results = list(pool.map(lambda task: task(), tasks))
    if not linear:
        (reset, lag, lead, window_delay), *results = results
    response, *results = results
    if response is None:
        varactor = Varactor()
        log(f"varactor: the plan's {100 * varactor.immediate_share:.0f} % at once and {varactor.tau_s * 1e9:g} ns, "
            f"no slow share (linear view, not measured)")
    else:
        varactor = response.varactor()
        log(f"varactor: {100 * response.immediate_share:.1f} % of a control step's change at DC comes at once, "
            f"{100 * response.slow_share:.2f} % is held on the bias pins for {response.slow_tau_s * 1e6:.2f} us and "
            f"the rest follows with {response.tau_s * 1e9:.2f} ns (runs step_up, step_down, pin_hi, pin_lo, "
            f"pin_impedance)")
    logs = dict(zip((name for name, _ in jobs), results))
    up, down, pump_load, loads = pump_table(corner, logs["pump"])
    core_load = spice.measures(logs["core_load"], ["core_vctrl_c"])["core_vctrl_c"]
    if not (0 < core_load < 10e-12 and 0 < pump_load < 10e-12):
        raise BenchError(f"vctrl loads of {core_load:.3g} F (core) and {pump_load:.3g} F (pump) are not plausible")
    mismatch, worst_code = fit.mismatch_pct(up, down)
    log("pump: up " + " ".join(f"{current * 1e6:.1f}" for current in up) + " uA by code (run pump)")
    log("pump: down " + " ".join(f"{current * 1e6:.1f}" for current in down) + " uA by code (run pump)")
    log(f"pump: worst mismatch {mismatch:.3f} % at code {worst_code}; own load on vctrl "
        f"{loads['pump_vctrl_c_0'] * 1e15:.1f} fF at code 0 and {loads[f'pump_vctrl_c_{CODES - 1}'] * 1e15:.1f} fF "
        f"at code {CODES - 1} (run pump)")
    log(f"core: load on vctrl {core_load * 1e15:.1f} fF at {vctrl:.4f} V (run core_load)")
    if linear:
        reset = lag = lead = window_delay = delay = chain_frequency = math.nan
    else:
        delay, chain_frequency = divider_delay(corner)

    parameters = LoopParameters(
        corner=corner.name, vdd=vdd, tuning=tuning, pump=Pump(up, down),
        filter=Filter(r_ohm, c1_f, c2_f, core_load + pump_load),
        detector=Detector(reset, min(lag, lead), window_delay),
        divider=Divider(delay, 0.0), startup_s=0.0, taps_v=taps, varactor=varactor,
        ref_hz=REFERENCE, ratio=RATIO)
    measured = Measured(band=band, vctrl_lock=vctrl, reachable=bands, preset_ohm=preset_ohm,
                        pump_capacitance_f=pump_load, core_capacitance_f=core_load, mismatch_pct=mismatch,
                        mismatch_code=worst_code, window_lag_s=lag, window_lead_s=lead,
                        chain_frequency_hz=chain_frequency)
    return parameters, measured


def startup_figures(found):
    """Start-up time and free-running fb rate from the start-up bench, in a dict or a pair."""
    if isinstance(found, dict):
        values = (found.get("startup_s"), found.get("free_running_fb_hz"))
    else:
        values = tuple(found)
    if len(values) != 2 or not all(isinstance(v, (int, float)) and np.isfinite(v) and v > 0 for v in values):
        raise BenchError(f"start-up bench gave start-up {values[0]!r} s and free-running fb {values[-1]!r} Hz; "
                         f"the model needs both, positive")
    return float(values[0]), float(values[1])


# Model runs

def power_up(corner, parameters, name, half_step=None):
    """One power-up of the real controller around the model, from a parameter file."""
    path = corner.folder / f"{name}.json"
    path.write_text(parameters.to_json())
    run_power_up = helper("benches.logic", "run_power_up")
    try:
        lock_s, trim_s, band, code, ready = run_power_up(path, folder=corner.folder / "logic" / name,
                                                         half_step=half_step)
    except RuntimeError as error:
        raise BenchError(f"logic run {name}: {error}") from error
    if not ready or lock_s is None or trim_s is None:
        raise BenchError(f"logic run {name}: the controller did not lock and trim around the model "
                         f"(lock {lock_s}, trim {trim_s}, ready {ready})")
    log(f"logic: band {band}, code {code}, locked {lock_s * 1e6:.3f} us after power-up, trim took "
        f"{trim_s * 1e6:.3f} us (logic run {name}, {path.name})")
    return lock_s, trim_s, int(band), int(code)


def linear_view(parameters, band, code, name):
    linear = helper("fintank.model.linear", "lock_point")
    vctrl, kvco = linear(parameters, band)
    crossover, margin = helper("fintank.model.linear", "crossover_and_margin")(parameters, code, kvco)
    log(f"linear: band {band} locks at {vctrl:.4f} V with {kvco / 1e6:.0f} MHz/V; code {code} gives "
        f"{crossover / 1e6:.3f} MHz and {margin:.1f} deg (case {name})")
    return vctrl, kvco, crossover, margin


def forced_case(corner, parameters, band, shift, name):
    """Trim and linear view with band forced to the search, moved by shift at the middle tap."""
    tuning = fit.force_band(parameters.tuning, band, shift, TARGET, CASE_MARGIN)
    case = replace(parameters, tuning=tuning)
    log(f"case {name}: band {band} at {tuning.middle_hz[band] / 1e9:.4f} GHz at the middle tap, every other "
        f"band moved at least {CASE_MARGIN / 1e6:.0f} MHz farther from the target")

    # Widen the search's half step through its register when the band lies above what the reset value keeps
    half_step = None
    count = SEARCH_COUNT * tuning.middle_hz[band] / TARGET
    if count > SEARCH_COUNT + HALF_STEP_RESET:
        half_step = math.ceil(count) - SEARCH_COUNT
        log(f"case {name}: the band counts {count:.2f} against a target of {SEARCH_COUNT}, so half_step is "
            f"written as {half_step} before the search")
    _, _, chosen, code = power_up(corner, case, name, half_step)
    if chosen != band:
        raise BenchError(f"case {name}: the controller chose band {chosen}, not the forced band {band}, so the "
                         f"case has no figure")
    return (code, *linear_view(case, band, code, name))


def temperature_deck(name, band, vdd, vctrl, temp):
    return f".temp {temp:g}\n{curve_deck(name, band, vdd, vctrl, TEMPERATURE_STEP)}"


def temperature_shift(corner, band, vctrl, at_corner, slots):
    """The band's frequency at vctrl at the cold and hot ends, at this corner's process and supply. Each
    end is at_corner, the band's middle-tap frequency, moved by the change from a run at the corner's own
    temperature to a run at that end, all three at TEMPERATURE_STEP, so that the finer step moves no end."""
    ends = {"drift_cold": COLD, "drift_hot": HOT, "drift_here": corner.temp}
    jobs = [(name, spice.deck(corner, f"Band {band} at {temp:g} C", temperature_deck(name, band, corner.vdd, vctrl, temp)))
            for name, temp in ends.items() if name == "drift_here" or temp != corner.temp]
    log(f"model: runs {' and '.join(name for name, _ in jobs)}, band {band} held at {vctrl:.4f} V")
    run_jobs(corner, jobs, slots)
    here = tank_frequency(table(corner, "drift_here"))
    found = {name: at_corner + (tank_frequency(table(corner, name)) - here if temp != corner.temp else 0.0)
             for name, temp in ends.items() if name != "drift_here"}
    log(f"drift: band {band} at {vctrl:.4f} V gives {found['drift_cold'] / 1e9:.4f} GHz at {COLD:g} C and "
        f"{found['drift_hot'] / 1e9:.4f} GHz at {HOT:g} C, middle_b{band}'s {at_corner / 1e9:.4f} GHz moved by runs "
        f"{', '.join(name for name, _ in jobs)}")
    return found["drift_cold"], found["drift_hot"]


def shifted(tuning, shift):
    """The same tuning moved by shift in every band, as a temperature change at fixed vctrl moves it."""
    curves = {band: (list(vctrl), list(np.asarray(frequency) + shift)) for band, (vctrl, frequency) in tuning.curves.items()}
    return Tuning(tuning.middle_v, list(np.asarray(tuning.middle_hz) + shift), curves)


def search_error(middle_hz):
    """Farthest the band search can leave the chosen band's middle tap from the target, below and above.
    A band is kept while it counts at most half_step above the target, so its middle tap lies less than
    half_step + 1 counts above. The band above it was dropped, so the chosen one lies less than the widest
    band step, less half_step counts, below."""
    count_hz = TARGET / SEARCH_COUNT
    widest = max(np.diff(np.asarray(middle_hz, dtype=float)))
    return widest - HALF_STEP_RESET * count_hz, (HALF_STEP_RESET + 1) * count_hz


def ramp_case(corner, parameters, band, start_shift, ramp_shift, name, case_error=CASE_SHIFT):
    """Calibrate with the band case_error off at one temperature end, then ramp to the other.

    start_shift moves the measured tuning to the calibration temperature, and ramp_shift is the change
    of frequency that the ramp brings. The loop runs locked on the edge model from the trimmed lock
    point. Returns the largest ref-to-fb offset and the least distance of vctrl from the ends of
    the control range over the ramp and the hold after it.
    """
    calibrated = replace(parameters, tuning=shifted(parameters.tuning, start_shift))
    # A falling frequency pulls vctrl up, so the worst choice is the band below the target, and the reverse
    below = ramp_shift < 0
    case_shift = TARGET + (-case_error if below else case_error) - calibrated.tuning.middle_hz[band]
    log(f"case {name}: the ramp moves the tank {ramp_shift / 1e6:+.1f} MHz, so band {band} is chosen "
        f"{case_error / 1e6:.0f} MHz {'below' if below else 'above'} the target, where the ramp pulls vctrl "
        f"further out")
    code, vctrl, _, _, _ = forced_case(corner, calibrated, band, case_shift, name)
    case = replace(calibrated, tuning=fit.force_band(calibrated.tuning, band, case_shift, TARGET, CASE_MARGIN))

    loop = edge.EdgeLoop(case, running=True)
    loop.set_state(vctrl, vctrl, 0.0)
    controls = edge.Controls(band=band, cp_code=code, cp_en=True, preset=0, pd=False)
    period = 1 / REFERENCE
    offsets, vctrls = [], []
    total = RAMP_SETTLE_CYCLES + RAMP_CYCLES + RAMP_HOLD_CYCLES
    for cycle in range(1, total + 1):
        ramped = min(max(cycle - RAMP_SETTLE_CYCLES, 0) / RAMP_CYCLES, 1.0)
        loop.frequency_offset_hz = ramped * ramp_shift
        events = loop.advance(cycle * period, controls)
        if cycle > RAMP_SETTLE_CYCLES:
            for record in events.cycles:
                offsets.append(np.inf if record.offset_s is None else abs(record.offset_s))
                vctrls.append(record.vctrl_v)
    if not offsets:
        raise BenchError(f"case {name}: the edge model reported no cycles")
    worst = max(offsets)
    headroom = min(min(v - CONTROL_MARGIN, parameters.vdd - CONTROL_MARGIN - v) for v in vctrls)
    log(f"case {name}: code {code}, vctrl {vctrl:.4f} V at lock and {vctrls[-1]:.4f} V after the ramp of "
        f"{RAMP_CYCLES} cycles; largest offset {worst * 1e12:.1f} ps, least headroom to the control range "
        f"{headroom * 1e3:.1f} mV (edge model, case {name})")
    return worst, headroom


def noise_sources(corner, parameters, band, vctrl, code):
    """Every noise source at the lock point, from the noise bench and the model's reference, and the
    noise bench's figures."""
    found, figures = helper("benches.noise", "sources")(corner, band, vctrl, code, parameters.detector.reset_pulse_s)
    return {"reference": helper("fintank.model.noise", "reference_source")(), **found}, figures


def write_noise(corner, offsets, spectra):
    path = corner.folder / "phase_noise.csv"
    helper("fintank.model.noise", "write_csv")(path, offsets, {**spectra, "total": sum(spectra.values())})
    return path


def main():
    corner = spice.corner()
    parameters, measured = measure_and_fit(corner)
    path = corner.folder / "parameters.json"
    path.write_text(parameters.to_json())
    log(f"model: parameters written to {path}")

    # Fitted values
    log("model: r_kohm, c1_pf, c2_pf and preset_kohm come from run filter, cvctrl_pf from runs core_load and "
        "pump, mismatch_pct from run pump, reset_pulse_ps and window_ps from run detector, divider_delay_ps "
        "from run chain, startup_ns from benches.startup, the varactor figures from runs step_up, step_down, "
        "pin_hi, pin_lo and pin_impedance")
    spice.report("r_kohm", parameters.filter.r_ohm / 1e3)
    spice.report("c1_pf", parameters.filter.c1_f * 1e12)
    spice.report("c2_pf", parameters.filter.c2_f * 1e12)
    spice.report("cvctrl_pf", parameters.filter.c_vctrl_f * 1e12)
    spice.report("preset_kohm", measured.preset_ohm / 1e3)
    spice.report("mismatch_pct", measured.mismatch_pct)
    spice.report("reset_pulse_ps", parameters.detector.reset_pulse_s * 1e12)
    spice.report("window_ps", parameters.detector.window_s * 1e12)
    spice.report("divider_delay_ps", parameters.divider.delay_s * 1e12)
    spice.report("startup_ns", parameters.startup_s * 1e9)
    spice.report("varactor_immediate_share", parameters.varactor.immediate_share)
    spice.report("varactor_tau_ns", parameters.varactor.tau_s * 1e9)
    spice.report("varactor_slow_share", parameters.varactor.slow_share)
    spice.report("varactor_slow_tau_us", parameters.varactor.slow_tau_s * 1e6)

    # Power-up of the real controller around the model, and the linear view after trim
    lock_s, trim_s, band, code = power_up(corner, parameters, "power_up")
    vctrl, kvco, crossover, margin = linear_view(parameters, band, code, "nominal")
    log("model: lock_time_us, trim_time_us and trimmed_code come from logic run power_up; bandwidth_mhz, "
        "phase_margin_deg, kvco_mhz_per_v and icp_ua from the linear view at its band and code")
    spice.report("lock_time_us", lock_s * 1e6)
    spice.report("trim_time_us", trim_s * 1e6)
    spice.report("trimmed_code", code)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    spice.report("icp_ua", parameters.pump.current(code) * 1e6)
    spice.report("bandwidth_mhz", crossover / 1e6)
    spice.report("phase_margin_deg", margin)

    # Forced cases: the chosen band off the target by CASE_SHIFT each way, and every other band that holds it
    cases = [(band, TARGET + CASE_SHIFT - parameters.tuning.middle_hz[band], "above"),
             (band, TARGET - CASE_SHIFT - parameters.tuning.middle_hz[band], "below")]
    cases += [(other, 0.0, f"band{other}") for other in measured.reachable if other != band]
    failures = []
    for case_band, shift, name in cases:
        try:
            _, _, _, case_crossover, case_margin = forced_case(corner, parameters, case_band, shift, name)
        except BenchError as error:
            log(f"case {name} failed: {error}")
            failures.append(str(error))
            continue
        log(f"model: the next bandwidth_case_mhz and phase_margin_case_deg come from logic run {name}")
        spice.report("bandwidth_case_mhz", case_crossover / 1e6)
        spice.report("phase_margin_case_deg", case_margin)

    # Calibrated at one temperature end and ramped to the other
    at_corner = parameters.tuning.middle_hz[band]
    cold, hot = temperature_shift(corner, band, parameters.tuning.middle_v, at_corner, spice.workers())
    for name, start, ramp in (("cold_to_hot", cold - at_corner, hot - cold),
                              ("hot_to_cold", hot - at_corner, cold - hot)):
        try:
            worst, headroom = ramp_case(corner, parameters, band, start, ramp, name)
        except BenchError as error:
            log(f"case {name} failed: {error}")
            failures.append(str(error))
            continue
        log(f"model: the next ramp_offset_ps and ramp_headroom_mv come from case {name}")
        spice.report("ramp_offset_ps", worst * 1e12)
        spice.report("ramp_headroom_mv", headroom * 1e3)

    # The same ramps with the band as far off as the search itself can leave it
    below, above = search_error(parameters.tuning.middle_hz)
    log(f"model: the search leaves the band at most {below / 1e6:.1f} MHz below and {above / 1e6:.1f} MHz above the "
        f"target, from half_step {HALF_STEP_RESET} and the widest measured band step")
    for name, start, ramp in (("cold_to_hot_search", cold - at_corner, hot - cold),
                              ("hot_to_cold_search", hot - at_corner, cold - hot)):
        try:
            worst, headroom = ramp_case(corner, parameters, band, start, ramp, name, below if ramp < 0 else above)
        except BenchError as error:
            log(f"case {name} failed: {error}")
            failures.append(str(error))
            continue
        log(f"model: the next search_ramp_offset_ps and search_ramp_headroom_mv come from case {name}")
        spice.report("search_ramp_offset_ps", worst * 1e12)
        spice.report("search_ramp_headroom_mv", headroom * 1e3)

    # Jitter at the nominal lock point
    parameters.noise, noise_figures = noise_sources(corner, parameters, band, vctrl, code)
    offsets = helper("fintank.model.noise", "offsets")()
    spectra = helper("fintank.model.noise", "spectra")(parameters, code, kvco, offsets)
    jitter = helper("fintank.model.noise", "jitter_s")(spectra, offsets)
    noise_path = write_noise(corner, offsets, spectra)
    by_source = helper("fintank.model.noise", "jitter_by_source")(spectra, offsets)
    log("noise: jitter by source, " + ", ".join(f"{name} {value * 1e15:.0f} fs" for name, value in by_source.items())
        + " rms from 10 kHz to 100 MHz (fintank.model.noise)")

    # Shape the dividers' former estimate too, for comparison only
    former = noise_figures["dividers"]["former_source"]
    transfers = helper("fintank.model.noise", "transfers")(parameters, code, kvco, offsets)

    def shaping_of(source):
        return transfers[source.kind]

    former_s = helper("fintank.model.noise", "jitter_by_source")({"dividers": former.at(offsets) * shaping_of(former)},
                                                                 offsets)
    log(f"noise: the dividers would give {former_s['dividers'] * 1e15:.0f} fs with each edge stage's low-offset part "
        f"taken as its node voltage over its slew, the former estimate (not used)")

    # Split the pump's term into its own noise and its reference's
    own = noise_figures["pump"]["own_source"]
    own_s = helper("fintank.model.noise", "jitter_by_source")({"pump": own.at(offsets) * shaping_of(own)}, offsets)["pump"]
    reference_s = math.sqrt(max(by_source["pump"] ** 2 - own_s ** 2, 0.0))
    log(f"noise: of the pump's {by_source['pump'] * 1e15:.0f} fs, its own noise gives {own_s * 1e15:.0f} fs and its "
        f"reference current's {reference_s * 1e15:.0f} fs (runs pump_noise and pump_own_noise)")
    path.write_text(parameters.to_json())
    log(f"noise: phase noise by source in {noise_path}, parameters with their noise in {path}; jitter_ps "
        f"from fintank.model.noise over the sources of benches.noise")
    spice.report("jitter_ps", jitter * 1e12)
    helper("benches.noise", "supply")(corner, parameters, band, vctrl, code, kvco)

    if failures:
        raise BenchError(f"{len(failures)} of {len(cases)} forced cases failed: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
