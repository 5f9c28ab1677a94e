# Fintank

Fintank is a 6.4 GHz integer-N charge-pump PLL on IHP SG13G2 at transistor level. It multiplies a 200 MHz reference by 32 and drives the forwarded clock of a die-to-die link. The oscillator is an LC tank whose negative resistance comes from a capacitively source-coupled pair: the cross-coupled pair has split tails joined by a cmim capacitor, so its gain is band-pass and it cannot latch at DC. A 3-bit cmim bank picks one of eight bands and MOS varactors on vctrl tune within a band.

```
 ref 200 MHz ─► PFD ─up/dn─► CP ─icp─► loop filter ─vctrl─► VCO core + coil ─► CML driver ─► clk_p/clk_n 6.4 GHz
                ▲ │window_fail ▲ cp_code[3:0] ▲ preset[1:0]          ▲ band[2:0]      │
                │ ▼            │ cp_en        │                      │                ▼
                │ controller: sequencer, band search, trim, lock detector, registers
                │
                └── fb 200 MHz ◄── TSPC ÷16 ◄── CML→CMOS ◄── CML ÷2 ◄── tank
 bias cell: every reference current and the preset ladder; pd powers it down
```

Every analog block is a hand-written SPICE subcircuit of kit devices in circuits/, one block a file, with the reason for each size beside the device. circuits/pll_top.sp holds the instances and an estimated wire load on every net between blocks. The analog benches drive the band, pump code, cp_en and preset pins from their own sources. The controller (rtl/) is verified around the loop model (fintank/model/) by the `logic` bench.

## Results

Every figure below comes from the schematic (kit devices, estimated layout capacitance on the tank, estimated wire loads), never from an extracted layout. The model rows come from the loop model fitted to the schematic by the `model` bench. Where a row names the settling run, its oscillator and dividers are the behavioural ones fitted in the same bench run. Each names the bench of `signoff run signoff/fintank.toml` that made it, in the sign-off run recorded below. Corners are tt (27 °C, 1.2 V), slow (ss, wcs passives, 125 °C, 1.14 V) and fast (ff, bcs passives, −40 °C, 1.26 V).

| row | limit | tt | slow | fast | bench and run |
|---|---|---|---|---|---|
| lowest frequency of band 0 | at most 6.24 GHz | 5.945 | 5.846 | 6.029 | `vco` |
| highest frequency of band 7 | at least 6.56 GHz | 7.109 | 7.050 | 7.143 | `vco` |
| overlap of adjacent bands, least | at least 20 % | 66.2 | 60.1 | 72.1 | `vco` |
| static phase error, nominal devices, both ends of the lock range | at most 30 ps | 5.8 | 1.5 | 6.7 | `pfdcp` |
| static phase error, worst of 8 mismatch samples | at most 30 ps | 17.1 | 15.0 | 14.7 | `pfdcp` |
| reference spur, oscillator gain of that corner | at most −40 dBc | −71.0 | −77.1 | −74.1 | `pfdcp` |
| closed loop locked (`locked`) | 1 | 1 | 1 | 1 | `loop`, runs settling, check_lag and check_lead |
| offset over the last 20 reference cycles | within 50 ps | 15.5 | 17.2 | 13.2 | `loop`, run settling (fitted oscillator and dividers) |
| fb cycles without 32 tank cycles | 0 | 0 | 0 | 0 | `loop`, runs check_lag and check_lead (every block on transistors) |
| power, every supply of the locked loop | at most 30 mW at tt | 13.35 | 10.55 | 16.07 | `loop`, run check_lag (every block on transistors) |
| reach below the middle tap, least band | at least 140 MHz (plan) | 132.1 | 121.6 | 147.1 | `vco`, missed and pending |
| reach above the middle tap, least band | at least 140 MHz (plan) | 149.8 | 135.3 | 162.3 | `vco`, missed at slow and pending |
| drift at fixed band and vctrl over temperature and supply | at most 50 MHz (plan) | 8.9 | 5.8 | 10.8 | `vco` |
| up and down current mismatch, worst of 8 samples | at most 2 % (plan) | 0.96 | 1.31 | 0.96 | `pfdcp` |
| controller bench failures (`logic.failures`) | 0 | 0 | | | `logic`, 13 cases in Icarus around the loop model on typed-in parameters |
| calibration failure flagged (`logic.calibration_failure_flagged`) | 1 | 1 | | | `logic`, unreachable cases |
| unknown outputs after reset (`logic.reset_unknown_outputs`) | 0 | 0 | | | `logic`, Icarus reset test |
| bandwidth after trim | 3 to 6 MHz | 4.40 | stopped | stopped | `model` (model fitted to the schematic), clean-clone CI run of this issue |
| phase margin after trim | at least 55° | 62.8 | stopped | stopped | `model`, same run |
| phase margin, forced bands and the 88 MHz cases, least | at least 55° | 62.9 | stopped | stopped | `model`, same run |
| jitter, 10 kHz to 100 MHz, estimate | at most 1.5 ps | 0.63 | stopped | stopped | `model`, same run |
| lock time from power-up | at most 6 µs | 3.78 | stopped | stopped | `model`, the controller's RTL around the model |
| start-up from supply ramp and pd | at most 200 ns (half the 400 ns wait) | 121 | 155 | stopped | `model`, same run (start-up runs; slow's bench stopped later, so its figure is read from the log, not judged) |
| model agreement | at most 20 % | | | | pending, see signoff/pending |

The three `logic` rows come from `.venv/bin/python -m benches.logic` run in the development checkout on 2026-12-22 (failures 0, flag 1, unknown outputs 0, lock 4.4 µs and trim 11.4 µs at the typed-in tt parameters), not yet from a clean-clone sign-off run, and from the model rather than the schematic.

The `vco` bench reads the local oscillator gain at 6.4 GHz as 598, 561 and 493 MHz/V at tt, slow and fast (bands 3, 4 and 2). The core loads vctrl with 359 to 1107 fF over the control range at the three corners, against a plan of 0.45 pF at most. The loop bench measured 549, 543 and 461 MHz/V on its own chords at tt, slow and fast and chose pump codes 5, 5 and 7. The power row counts the oscillator, dividers, detector, pump, bias and driver. The controller is not built and is not counted.

The figures come from `.ci/run` on a clean clone at commit "README: the IP, its lock criterion, loop design and commands", 2026-12-22, SIGNOFF OPEN with 33 of 48 rows met, 25 min on 8 cores. Every unmet row is on the pending list.

The figures still short of the specification, and every part not built yet, are listed in signoff/pending with their reasons. CI prints that list at the end of every run.

## Lock criterion

The `loop` bench presets the band, the pump code and vctrl, starts the reference at least 200 ps away from fb, and then lets the loop run. It prints `locked = 1` only when the ref-to-fb offset, taken at the PFD inputs at half the supply, stays within 50 ps at every reference edge of the last 20 reference cycles, and the mean of vctrl over each of those cycles moves by less than 5 mV. `power_mw` is the power drawn from every supply of the locked loop over the same cycles.

The whole loop on transistors takes about 3.2 s of CPU for each simulated nanosecond at slow, so 1 µs would take about 53 minutes a corner (doc/failures/loop-runtime.md). The bench therefore runs two runs in its place, and its log names the run behind every figure:

| run | blocks | shows |
|---|---|---|
| settling | oscillator and dividers fitted in the same bench run at that corner, every other block on transistors | the lock criterion, from a 300 ps start over 100 reference cycles |
| check_lag, check_lead | every block on transistors, started from the state at the end of run settling with fb 100 ps behind or ahead of its settled offset | 32 tank cycles in every fb cycle, a correction of the right sign in vctrl and in phase, and the step response that the model is compared with |

The fitted oscillator is the quadratic through three tank frequencies that the bench measures on transistors with vctrl held, and it carries the capacitance that the transistor core loads vctrl with, measured in the same run. `make lock-full` runs the whole loop on transistors for the same 100 cycles instead, outside CI. At slow it locked with a lock offset of 31.0 ps, and its runs are recorded in [Full-form loop runs](doc/loop-full-runs.md).

In run settling, fb is read from the zero crossings of the fitted oscillator's own state, because the fitted dividers make an fb edge of a few picoseconds that the 10 ps time step would otherwise quantise. Each check run holds vctrl at its value at the end of run settling, starts the R-C1 node at its value there and starts the PFD with both flip-flops reset. The pump then runs into the held vctrl for five reference cycles, until it has recovered from the long first PFD pulse after start-up (doc/failures/check-runs-pump-start-up-transient.md). The bench prints each run's own drift over its ten cycles (`check_drift_lag_ps`, `check_drift_lead_ps`) and the drift that the two have in common (`check_common_drift_ps`).

`model_error_pct` compares the odd half of the two check runs, (lag − lead)/2, with the odd half of the edge model started from the same vctrl, R-C1 node, band, code and offsets, where the model is fitted from this corner's block runs as the `model` bench fits it. Because the loop stays in one band, the bench measures that band's tuning curve alone and no middle tap. It is the largest difference over reference cycles 0 to 10 as a percentage of the step, which is about 100 ps, and a drift common to both runs drops out of the odd half. fb is read from the tank crossing that makes each edge, and `comparison_resolution_pct` adds the largest difference between this reading and fb sliced at half the supply, the reference edges' spread about an even grid and half the difference of the two runs' calibrated divider delays. In the bench run at tt below it was 0.09 % of the step.

## Loop design

The loop is designed from the oscillator gain that the benches measure, not from a planned value. The pump current is I_cp = 160 µA + 20 µA × code. The `loop` bench measures the tank frequency at two held control voltages around the lock point, takes the chord as Kvco, and sets the code whose I_cp × Kvco lies nearest 300 µA × 470 MHz/V. With R = 6 kΩ, C1 = 28 pF and N = 32 this puts the crossover f_c ≈ I_cp · R · Kvco / (2π N) near 4.2 MHz, with the zero at 0.95 MHz. The ripple capacitor is 0.2 pF drawn, and the varactors add their own load on vctrl (`cvctrl_low_ff`, `cvctrl_high_ff` of the `vco` bench). With the core's 0.66 to 0.89 pF and the pump's own load on vctrl, the review's loop calculation puts the pole at 21 to 25 MHz and the phase margin at 61.8°. The first cut's 12 kΩ and 14 pF put the pole near 12 MHz and left 52.7 to 55° (design review R16). The `model` bench judges the margin at every corner with the measured loads (see Loop model).

The pump reference tracks 1/R of the bias cell's rppd, so that I_cp × R holds within ±8 % over corners (`pump_reference_times_r`). The PFD resets its kit flip-flops through a NAND2 and a delay sized to their minimum reset pulse, and two more flip-flops sample each input on the other delayed by about 240 ps, and window_fail rises when either misses.

The `pfdcp` bench runs in full on nominal devices. On a mismatch sample only the phase error and pump mismatch rows are judged, so there it runs the pump currents, the vctrl load, the zero-charge search and the lock runs, and its log has no spur, window or preset figures. It tells a sample from a nominal run by the mismatch libraries in the corner's model header.

## Loop model

The bandwidth, phase margin, jitter, lock time and trim time are model figures. The `model` bench measures every block at its corner on the schematic through the same netlist that signoff builds, fits the model in fintank/model/ to what it measured, and then runs the model. Nothing is typed in: the bench reads the middle-tap frequency of every band, whole tuning curves of the bands that 6.4 GHz can fall in, the pump's up and down currents of every code, the filter's R, C1 and C2 from an AC run of loop_filter itself, the core's and the pump's load on vctrl, the PFD's reset pulse and window, and the divider chain's delay. The start-up run (benches/startup.py) gives the time from the supply ramp and pd release until the tank swings, fb runs at the tank rate over 32 and vctrl has settled on the middle tap, and fb's free-running rate before the tank starts.

The edge model steps from event to event (reference and fb edges, the PFD's reset, the end of start-up) and solves the series RC, C2 and the vctrl load exactly in between. The oscillator follows its measured tuning curve, with 81 % of a varactor step at once and the rest with a 5 ns time constant through the gate feeds, from the core's step response noted in circuits/vco_core.sp. The real controller runs around this model in Icarus through cocotb, so lock and trim times come from the RTL itself. The linear view takes the same parameters, adds half a reference period of sampling delay, and gives the crossover and phase margin at the code that the trim chose.

The bench also runs these cases through the controller at each corner:

| case | what is forced | rows |
|---|---|---|
| above, below | the chosen band's middle tap 88 MHz above or below 6.4 GHz, every other band moved further off | `bandwidth_case`, `phase_margin_case` |
| band N | each other band that reaches 6.4 GHz | `bandwidth_case`, `phase_margin_case` |
| cold_to_hot, hot_to_cold | calibration at one temperature end with the band 88 MHz off on the side that the ramp makes worse, then the chosen band's measured shift to the other end over 1500 reference cycles | `ramp_headroom`, `ramp_offset` |

For a band 88 MHz above the target the search would keep the band below, so these cases write the search's half_step register first. The temperature shift comes from two runs of the chosen band at −40 and 125 °C at the corner's process and supply, with vctrl held at the middle tap.

The jitter figure is an estimate, not a transient noise run. Each source's phase noise at the lock point comes from a noise analysis at the cycle's bias points: the oscillator core through its impulse sensitivity function, measured from small charge kicks in one transient, the pump with its reference from the bias cell, the filter resistor, and the divider chain and PFD from their edge rates. The reference is the plan's −130 dBc/Hz at 10 kHz with a −150 dBc/Hz floor. Each is shaped by the closed loop of the linear view and integrated from 10 kHz to 100 MHz.

![Phase noise by source at slow, model bench of the clean-clone CI run](doc/plots/noise_slow.png)

The plot is drawn by scripts/plot_noise.py from phase_noise.csv of the slow run, the worst corner, in the clean-clone CI run named under Results. At slow the estimate integrates to 0.91 ps, against 0.64 ps at tt and 0.42 ps at fast. The divider chain's noise, multiplied by 32 in the loop, is the largest source up to about 2 MHz, and the pump's above it.

## Controller

The controller `pll_ctrl` (rtl/) is synthesisable SystemVerilog clocked by ref. rst_n asserts asynchronously and is released through a two-flop reset synchroniser. After reset it releases pd, presets vctrl to the middle tap and waits the start-up time (register 4, 400 ns after reset, longer than the start-up measured on transistors at every corner by the `model` bench).

Every frequency measurement counts both edges of fb over 128 reference cycles, so 6.4 GHz reads 256 and one count is 25 MHz at the oscillator. The first count is a running check in band 0. A count above the target plus the top margin (24 counts, 7.0 GHz) means that fb still comes from the free-running CML ÷2, which reads as 7.2 to 7.8 GHz before the tank starts. A count more than 32 below the target means that fb is stuck. Either way the controller waits one more start-up interval and counts again, at most twice, and then sets cal_fail and stops. Band 0 is checked because its highest middle-tap frequency lies far below the free-running rate at every corner, where band 7's does not.

The band search is binary, bit 2 first, and band code up is frequency up. A bit is kept when its count is at most the target plus the half step (2 counts), so the band whose middle tap is nearest 6.4 GHz wins. If the search ends on band 0 or band 7 with the target more than half a band width (5 counts) beyond that band's own count, cal_fail is set and the sequencer stops. Otherwise the loop closes at the acquisition code. Lock needs 32 consecutive cycles without window_fail and a 128-cycle count within one count of the target. cal_fail is also set when the loop has not locked 600 cycles (3 µs) after closing.

The bandwidth trim follows the first lock. The loss-of-lock detector is held in reset and locked is low from the start of the trim to the second lock. The trim opens the loop, presets the middle tap, waits 40 cycles and counts 1024 cycles. It takes the side of the tuning curve from this count, never from a search count: the low tap when the count is above the target, else the high tap. A second 1024-cycle count at that tap gives the slope, and the pump code c whose (8 + c) times the count difference lies nearest the trim target (677, which is 300 µA × 470 MHz/V in units of 20 µA and 3.125 MHz per quarter of 1.2 V) is chosen. The loop then closes again, and ready and locked assert at the second lock.

In lock, window_fail in 4 of 32 cycles or a 128-cycle count two or more counts off drops locked and ready. With restart enabled (register 0, bit 0) the search then starts again from the running check, which steps the output through other bands for about 4 µs.

fb's counter lives in fb's domain. Two 12-bit Gray counters count fb's rising and falling edges. Each is brought into ref's domain through two flip-flops, converted to binary and summed, and a count is the difference of two sums taken exactly N reference cycles apart. Only one bit of a Gray counter changes an edge, and the two counters step half an fb period apart, so a count is within one count of the true number of edges. window_fail is asynchronous to ref and passes its own two-flop synchroniser.

| addr | field | bits | access | reset |
|---|---|---|---|---|
| 0 | restart_enable, start (self-clearing) | 0, 1 | rw | 0x01 |
| 1 | locked, ready, cal_fail, state | 0, 1, 2, 7:4 | ro | 0x00 |
| 2 | band, retries | 2:0, 6:4 | ro | 0 |
| 3 | cp_code | 3:0 | ro | 0 |
| 4 | startup_wait, in units of 4 cycles | 7:0 | rw | 20 (400 ns) |
| 5, 6 | target count over 128 cycles, low and high byte | 11:0 | rw | 256 |
| 7 | half_step | 7:0 | rw | 2 |
| 8 | half_width | 7:0 | rw | 5 |
| 9 | top_margin of the running check | 7:0 | rw | 24 |
| A | acquire_code | 3:0 | rw | 7 |
| B | preset_settle, cycles | 7:0 | rw | 40 |
| C, D | trim_target, low and high byte | 11:0 | rw | 677 |
| E, F | last_count, low and high byte | 11:0 | ro | 0 |

Register writes take effect on the next ref edge, and reads return data one cycle after the address is set.

## Using it

You need ngspice, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), python3 with venv, make, and the `signoff` command. `signoff` is a tool that the project needs and does not contain. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

On a fresh machine these two commands do all the set-up:

| command | what it does | time |
|---|---|---|
| `make lock` | builds the Python environment, runs the closed loop at typical through `signoff sim`, and plots its lock transient to doc/plots/lock_tt.png | about 20 min |
| `make test` | builds the Python environment and passes the unit tests of the project's measurements; .ci/run calls it | under a minute |

`make lock` exits 0 when the bench prints `locked = 1`, and 1 when the loop did not lock or the bench failed. The plot is drawn first in both cases.

![Lock transient at tt, run settling of the loop bench](doc/plots/lock_tt.png)

The plot shows the settling run at tt: fb starts 305 ps behind the reference and is within 50 ps after 18 reference cycles. The vctrl means are taken over each reference cycle.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Other targets:

| command | what it does |
|---|---|
| `make bench BENCH=vco CORNER=slow` | one bench at one corner |
| `make lock-full CORNER=tt` | the whole loop on transistors for 100 cycles, outside CI |
| `make signoff` | `signoff run signoff/fintank.toml`, every bench at every corner (about 25 min on 8 cores) |
| `make plots` | redraws the tuning curves at typical |

.ci/run checks the machine's tools and the kit, runs `make setup` and `make test`, then `signoff run -j 5` on every configuration in signoff/ (five benches at a time, each with up to two ngspice runs), and fails on any verdict other than SIGNOFF PASS or SIGNOFF OPEN. It prints signoff/pending at the end.

## Files

| path | contents |
|---|---|
| circuits/ | one subcircuit a block, and pll_top.sp |
| benches/ | the benches that signoff runs, and behavioural stand-ins for closing the loop in steps |
| fintank/ | the measurements (frequency, phase offset, spur, overlap, power), the deck helpers, and the loop model in fintank/model/ |
| rtl/ | the controller, one module a file |
| tests/ | unit tests of the measurements on signals with known answers |
| signoff/ | the sign-off configuration, the copy of the specification's limits, and the pending list |
| doc/design_review.rst | the review's findings and what covers each |
| doc/failures/ | one note for each design failure, with its cause and fix |
| doc/plots/ | tuning curves and the lock transient |
