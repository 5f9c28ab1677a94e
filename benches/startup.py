"""Start-up bench"""

import sys

import numpy as np

from fintank import measure as signals
from fintank import spice

RATIO = 32
BAND = 3

# Supply ramp and pd release
RAMP = 20e-9
RELEASE = RAMP + 10e-9
EDGE = 50e-12

# Oscillator run
# A trap run without a maximum step, or with 10 ps or more, stops with "timestep too small" where
# the tank starts (failure note "Start-up deck stops where the tank starts"). Once the tank runs, the
# truncation error holds the step near 2 ps whatever the maximum, so the maximum only sets the quiet spans.
# At fast a 5 ps run stopped the same way, so the maximum is 2 ps. Gear got past it at 5 ps too, but at
# slow it read fb's free-running rate 5 % low (failure note "Start-up oscillator run stops at fast where
# the tank starts").
# The swing follows the varactor biases, which the bias cell's buffers bring up 70 to 100 ns after
# release and which overshoot by about 4 % before they settle. At 75 ns after release the swing was still
# falling from 1.14 to 1.07 V at tt and slow (failure note "Start-up run ends before the varactor biases
# settle"), so the stop leaves 115 ns, where the biases move less than 0.5 % over the settled window.
# vctrl is still rising there, so the settled swing reads slightly low and the tank start slightly early.
# Neither moves start-up, which the preset sets at every corner, nor the free-running rate, which ends
# where the tank starts.
OSCILLATOR_STOP = RELEASE + 115e-9
OSCILLATOR_STEP = 2e-12

# Preset run
PRESET_STOP = RELEASE + 570e-9
PRESET_STEP = 200e-12

# Settling criteria
AMPLITUDE_SHARE = 0.9
RATE_TOLERANCE = 0.01
RATE_PERIODS = 3
PRESET_TOLERANCE = 0.01
SETTLED_WINDOW = 10e-9
AVERAGE_WINDOW = 1e-9

# Tank swing, as a share of the settled one, below which the tank counts as stopped, and above
# which every tank cycle of an fb period must lie for the period to count
FREE_RUNNING_SHARE = 0.05
RUNNING_SHARE = 0.1

OSCILLATOR_VECTORS = ("v(tankp)", "v(tankn)", "v(fb)", "v(vctrl)")
PRESET_VECTORS = ("v(vctrl)", "v(vtap_mid)", "v(xfilter.zero)")

DECK = """
* Supplies, the controller's too, ramped together
vdda vdda 0 {ramp}
vddd vddd 0 {ramp}
vcontrol control 0 {ramp}

* pd through a kit buffer
vpd pd_source 0 {release}
xpd_buffer pd pd_source control 0 sg13g2_buf_2

* Band 3 and preset 10 through their driver resistance
{controls}

{oscillator}

* Filter, bias and ladder
xfilter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda 0 loop_filter
xbias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda 0 bias

* Leave out the PFD and the disabled pump, which alone would cost more than the rest of the deck
* Load icp_ref with the pump's reference diode and capacitor
xicp_diode icp_ref icp_ref 0 0 sg13_lv_nmos w=16u l=4u ng=4
xicp_capacitor icp_ref 0 cap_cmim w=10u l=10u

* Add the wire loads of pll_top
cwire_tankp tankp 0 20f
cwire_tankn tankn 0 20f
cwire_vctrl vctrl 0 20f
cwire_ibias_vco ibias_vco 0 40f
cwire_ibias_div ibias_div 0 40f
cwire_icp_ref icp_ref 0 40f
cwire_ibias_drv ibias_drv 0 40f
cwire_vbias_hi vbias_hi 0 40f
cwire_vbias_lo vbias_lo 0 40f
cwire_vtap_lo vtap_lo 0 10f
cwire_vtap_mid vtap_mid 0 10f
cwire_vtap_hi vtap_hi 0 10f

* Tie every node to ground through 1 Tohm, for the TSPC's floating nodes
.options rshunt=1e12
{analysis}
"""

RUNNING = """
* Oscillator, tank, divider chain and driver
xcoil tankp tankn vdda coil
xvco tankp tankn vctrl band0 band1 band2 ibias_vco vbias_hi vbias_lo vdda 0 vco_core
xdiv2 tankp tankn div2p div2n ibias_div vddd 0 div2_cml
xconvert div2p div2n div2_clk vddd 0 cml2cmos
xdiv16 div2_clk fb vddd 0 div16_tspc
xdriver tankp tankn clk_p clk_n ibias_drv vddd 0 out_driver

* Load fb with the PFD cells that it drives, and the controller's flop input
xfb_flop fb_q fb_q_n fb control control control 0 sg13g2_dfrbp_1
xfb_inverter fb_inverted fb control 0 sg13g2_inv_1
xfb_delay fb_delayed fb control 0 sg13g2_dlygate4sd2_1
cfb fb 0 5f

* Load the clock outputs with their 150 fF pads
cclk_p clk_p 0 150f
cclk_n clk_n 0 150f

* Add the wire loads of the divider chain
cwire_div2p div2p 0 6f
cwire_div2n div2n 0 6f
cwire_div2_clk div2_clk 0 4f
cwire_fb fb 0 20f
"""

# The varactors' C-V stays on vctrl over its whole sweep, which a fixed capacitor would not give.
# The bias outputs of the core, dividers and driver are left open, since the ladder has its own branch.
HELD = """
* Oscillator core with its tail mirror grounded, so that it loads vctrl but never starts
xcoil tankp tankn vdda coil
xvco tankp tankn vctrl band0 band1 band2 0 vbias_hi vbias_lo vdda 0 vco_core
"""

TRANSIENT = """
.tran 1n {stop:.6e} 0 {max_step:.6e}
.control
save {vectors}
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {vectors}
.endc
"""

# The middle tap with C1 charged, from the same circuit at its operating point with pd low
OPERATING = """
.control
op
let tap_mid = v(vtap_mid)
print tap_mid
.endc
"""


class StartupError(RuntimeError):
    pass


def controls():
    levels = {f"band{bit}": BAND >> bit & 1 for bit in range(3)}
    levels.update(preset0=0, preset1=1)
    return "\n".join(f"r{pin} {pin} {'control' if level else '0'} 1k" for pin, level in levels.items())


def body(name, oscillator=True, stop=OSCILLATOR_STOP, max_step=OSCILLATOR_STEP, operating=False):
    """Start-up deck from a supply ramp and pd release, pump left out, preset 10, band 3, with the
    running oscillator and dividers or with the core held. With operating set, the supplies and pd
    stand at their final levels and ngspice prints the tap."""
    cells = RUNNING if oscillator else HELD
    if operating:
        return DECK.format(ramp="{vdd}", release="0", controls=controls(), oscillator=cells, analysis=OPERATING)
    vectors = " ".join(OSCILLATOR_VECTORS if oscillator else PRESET_VECTORS)
    analysis = TRANSIENT.format(stop=stop, max_step=max_step, name=name, vectors=vectors)
    return DECK.format(ramp=f"pwl(0 0 {RAMP:.6e} {{vdd}})",
                       release=f"pwl(0 0 {RAMP:.6e} {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + EDGE:.6e} 0)",
                       controls=controls(), oscillator=cells, analysis=analysis)


def simulate(corner, name, oscillator, stop, max_step):
    """Run a start-up deck and return its vectors and the CPU seconds of its analysis."""
    text = spice.deck(corner, f"Start-up bench {name}", body(name, oscillator, stop, max_step))
    # Read the CPU time from ngspice itself, because the process's child times also count every
    # other run that ends meanwhile on another slot
    log = spice.run(corner, name, text, minutes=30)
    cpu = spice.measures(log, ["Total analysis time (seconds)"])["Total analysis time (seconds)"]
    return spice.table(corner.folder / "runs" / f"{name}.dat"), cpu


# Measurements

def trace(t, v):
    """Time and value as arrays, checked: equal lengths, finite, time rising."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise signals.MeasurementError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise signals.MeasurementError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise signals.MeasurementError("time does not increase")
    return t, v


def cycle_amplitudes(t, v):
    """Half the peak-to-peak of v over each cycle between rising zero crossings, at each cycle's end."""
    t, v = trace(t, v)
    edges = signals.crossings(t, v, 0.0)
    if len(edges) < 2:
        raise StartupError("the tank has fewer than two zero crossings")
    index = np.searchsorted(t, edges)
    amplitudes = np.array([np.ptp(v[start:stop]) / 2 if stop > start else 0.0
                           for start, stop in zip(index[:-1], index[1:])])
    return edges[1:], amplitudes


def settled_mean(t, v, window=SETTLED_WINDOW, tolerance=None):
    """Mean of v over the last window. With tolerance set, v must stay within that share of it there."""
    t, v = trace(t, v)
    if t[-1] - t[0] < window:
        raise StartupError(f"trace of {(t[-1] - t[0]) * 1e9:.1f} ns, shorter than the {window * 1e9:.0f} ns "
                           f"settled window")
    tail = v[t >= t[-1] - window]
    mean = tail.mean()
    if tolerance is not None and np.max(np.abs(tail - mean)) > tolerance * abs(mean):
        raise StartupError(f"still moving over the last {window * 1e9:.0f} ns: {tail.min():.4g} to "
                           f"{tail.max():.4g} about {mean:.4g}")
    return mean


def tank_start(t, difference, release):
    """Time after release at which the tank's cycle amplitude first reaches AMPLITUDE_SHARE of its
    settled value, with the settled amplitude and the cycle amplitudes."""
    ends, amplitudes = cycle_amplitudes(t, difference)
    settled = settled_mean(ends, amplitudes, tolerance=0.02)
    if settled <= 0.05:
        raise StartupError(f"the tank settles at {settled * 1e3:.1f} mV, so it never started")
    reached = ends[(ends > release) & (amplitudes >= AMPLITUDE_SHARE * settled)]
    if not len(reached):
        raise StartupError("the tank never reaches its settled swing after release")
    return reached[0] - release, settled, ends, amplitudes


def fb_start(fb_edges, tank_edges, ends, amplitudes, settled, release):
    """Time after release of the first fb edge that begins RATE_PERIODS consecutive periods, each
    within RATE_TOLERANCE of RATIO tank periods, with the tank running through every one of them."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > release]
    good = []
    for start, stop in zip(fb_edges[:-1], fb_edges[1:]):
        inside = tank_edges[(tank_edges >= start) & (tank_edges <= stop)]
        cycles = amplitudes[(ends > start) & (ends <= stop)]
        if len(inside) < 2 or not len(cycles) or cycles.min() < RUNNING_SHARE * settled:
            good.append(False)
            continue
        tank_period = (inside[-1] - inside[0]) / (len(inside) - 1)
        good.append(abs((stop - start) / (RATIO * tank_period) - 1) <= RATE_TOLERANCE)
    for index in range(len(good) - RATE_PERIODS + 1):
        if all(good[index:index + RATE_PERIODS]):
            return fb_edges[index] - release
    raise StartupError(f"fb never ran {RATE_PERIODS} periods at the tank rate over {RATIO} "
                       f"({len(fb_edges)} fb edges after release)")


def free_running_rate(fb_edges, ends, amplitudes, settled, release):
    """fb's rate from its whole periods between release and the tank passing FREE_RUNNING_SHARE of
    its settled swing, or None when fb made no whole period there."""
    after = ends[(ends > release) & (amplitudes >= FREE_RUNNING_SHARE * settled)]
    if not len(after):
        raise StartupError("the tank never starts after release")
    fb_edges = np.asarray(fb_edges, dtype=float)
    before = fb_edges[(fb_edges > release) & (fb_edges < after[0])]
    if len(before) < 2:
        return None
    return (len(before) - 1) / (before[-1] - before[0])


def preset_settle(t, vctrl, target, release):
    """Time after release from which vctrl, averaged over AVERAGE_WINDOW, stays within
    PRESET_TOLERANCE of the middle tap."""
    t, vctrl = trace(t, vctrl)
    if not np.isfinite(target) or target <= 0:
        raise StartupError(f"middle tap of {target} V")
    grid = np.arange(release, t[-1], AVERAGE_WINDOW)
    if len(grid) < 3:
        raise StartupError("too little of the run after release")
    means = signals.cycle_means(t, vctrl, grid)
    outside = np.flatnonzero(np.abs(means - target) > PRESET_TOLERANCE * target)
    if not len(outside):
        return 0.0
    if outside[-1] == len(means) - 1:
        raise StartupError(f"vctrl ends {means[-1] * 1e3:.1f} mV against a tap of {target * 1e3:.1f} mV, "
                           f"outside {PRESET_TOLERANCE * 100:.0f} %")
    return grid[outside[-1] + 1] - release


def check_vectors(data, vectors, run):
    missing = [name for name in ("time", *vectors) if name not in data]
    if missing:
        raise StartupError(f"the {run} run saved no {', '.join(missing)}")


def oscillator_figures(data, vdd, release=RELEASE):
    """Tank start, fb start and the free-running fb rate from the saved vectors of the oscillator run."""
    check_vectors(data, OSCILLATOR_VECTORS, "oscillator")
    t = data["time"]
    difference = data["v(tankp)"] - data["v(tankn)"]
    tank_s, settled, ends, amplitudes = tank_start(t, difference, release)
    fb_edges = signals.crossings(t, data["v(fb)"], vdd / 2)
    tank_edges = signals.crossings(t, difference, 0.0)
    fb_s = fb_start(fb_edges, tank_edges, ends, amplitudes, settled, release)
    free_running = free_running_rate(fb_edges, ends, amplitudes, settled, release)
    tank_hz = signals.frequency(t, difference, 0.0, start=t[-1] - SETTLED_WINDOW)

    # Take fb at the tank's rate when the tank starts before fb makes a whole period of its own, as it
    # does where the bias cell's core current comes up within a few ns of release
    from_tank = free_running is None
    if from_tank:
        free_running = tank_hz / RATIO
    return dict(tank_start_s=tank_s, fb_start_s=fb_s, free_running_fb_hz=free_running, amplitude_v=settled,
                tank_hz=tank_hz, free_running_from_tank=from_tank)


def preset_figures(data, tap, release=RELEASE):
    """Preset settling from the saved vectors of the preset run."""
    check_vectors(data, PRESET_VECTORS, "preset")
    return dict(preset_settle_s=preset_settle(data["time"], data["v(vctrl)"], tap, release), tap_v=tap)


def figures(oscillator, preset, vdd, tap, release=RELEASE):
    """Every start-up figure from the two runs. Start-up is the latest of the three times."""
    found = oscillator_figures(oscillator, vdd, release) | preset_figures(preset, tap, release)
    found["startup_s"] = max(found["tank_start_s"], found["fb_start_s"], found["preset_settle_s"])
    return found


def run_transient(corner, name, oscillator, stop, max_step):
    print(f"startup: run {name}, corner {corner.name}, {stop * 1e9:.0f} ns, maximum step "
          f"{max_step * 1e12:.0f} ps", flush=True)
    data, cpu = simulate(corner, name, oscillator, stop, max_step)
    print(f"startup: run {name} took {cpu:.1f} s of ngspice analysis time for {len(data['time'])} time points", flush=True)
    return data, cpu


def measure(corner, name="startup"):
    """Start-up figures at the corner that signoff gives, with each run's CPU seconds. free_running_fb_hz
    is the tank's rate over RATIO, and free_running_from_tank set, when fb made no whole period between
    pd falling and the tank starting."""
    print(f"startup: run {name}_tap, operating point with pd low", flush=True)
    text = spice.deck(corner, f"Start-up bench {name}_tap", body(f"{name}_tap", oscillator=False, operating=True))
    tap = spice.measures(spice.run(corner, f"{name}_tap", text), ["tap_mid"])["tap_mid"]

    # Run the preset first, since it is short
    preset, preset_cpu = run_transient(corner, f"{name}_preset", False, PRESET_STOP, PRESET_STEP)
    settle = preset_figures(preset, tap)
    print(f"startup: preset settles {settle['preset_settle_s'] * 1e9:.1f} ns after release", flush=True)

    oscillator, oscillator_cpu = run_transient(corner, f"{name}_oscillator", True, OSCILLATOR_STOP,
                                               OSCILLATOR_STEP)
    found = figures(oscillator, preset, corner.vdd, tap)
    found.update(preset_cpu_s=preset_cpu, oscillator_cpu_s=oscillator_cpu)
    return found


def main():
    corner = spice.corner()
    found = measure(corner)
    print(f"startup: tank settles at {found['amplitude_v'] * 1e3:.1f} mV peak, "
          f"{found['tank_hz'] / 1e9:.4f} GHz; middle tap {found['tap_v'] * 1e3:.1f} mV", flush=True)
    spice.report("startup_ns", found["startup_s"] * 1e9)
    spice.report("tank_start_ns", found["tank_start_s"] * 1e9)
    spice.report("fb_start_ns", found["fb_start_s"] * 1e9)
    spice.report("preset_settle_ns", found["preset_settle_s"] * 1e9)
    if found["free_running_from_tank"]:
        print("startup: fb made no whole period between pd falling and the tank starting, so its rate before "
              "the tank is taken as the tank's over 32", flush=True)
    spice.report("free_running_fb_mhz", found["free_running_fb_hz"] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, signals.MeasurementError, StartupError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
