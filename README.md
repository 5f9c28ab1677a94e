# Fintank

Fintank is a 6.4 GHz integer-N charge-pump PLL on IHP SG13G2 at transistor level. It multiplies a 200 MHz reference by 32 and drives the forwarded clock of a die-to-die link. The oscillator is an LC tank whose negative resistance comes from a capacitively source-coupled pair: the cross-coupled pair has split tails joined by a cmim capacitor, so its gain is band-pass and it cannot latch at DC. A 3-bit cmim bank picks one of eight bands and MOS varactors on vctrl tune within a band.

```
 ref 200 MHz ─► PFD ─up/dn─► CP ─icp─► loop filter ─vctrl─► VCO core + coil ─► CML driver ─► clk_p/clk_n 6.4 GHz
                ▲ │window_fail ▲ cp_code[3:0] ▲ preset[1:0]          ▲ band[2:0]      │
                │ ▼            │ cp_en        │                      │                ▼
                │ controller (not built yet): sequencer, band search, trim, lock detector, registers
                │
                └── fb 200 MHz ◄── TSPC ÷16 ◄── CML→CMOS ◄── CML ÷2 ◄── tank
 bias cell: every reference current and the preset ladder; pd powers it down
```

Every analog block is a hand-written SPICE subcircuit of kit devices in circuits/, one block a file, with the reason for each size beside the device. circuits/pll_top.sp holds the instances and an estimated wire load on every net between blocks. The band, pump code, cp_en and preset pins are driven from the benches until the controller exists.

## Results

Every figure below comes from the schematic (kit devices, estimated layout capacitance on the tank, estimated wire loads), never from an extracted layout, and none from the model, which is not built yet. Each names the bench of `signoff run signoff/fintank.toml` that made it, in the sign-off run recorded below. Corners are tt (27 °C, 1.2 V), slow (ss, wcs passives, 125 °C, 1.14 V) and fast (ff, bcs passives, −40 °C, 1.26 V).

RESULTS_TABLE

Sign-off run recorded: RUN_RECORD

The figures still short of the specification, and every part not built yet, are listed in signoff/pending with their reasons. CI prints that list at the end of every run.

## Lock criterion

The `loop` bench presets the band, the pump code and vctrl, starts the reference at least 200 ps away from fb, and then lets the loop run. It prints `locked = 1` only when the ref-to-fb offset, taken at the PFD inputs at half the supply, stays within 50 ps at every reference edge of the last 20 reference cycles, and the mean of vctrl over each of those cycles moves by less than 5 mV. `power_mw` is the power drawn from every supply of the locked loop over the same cycles.

The whole loop on transistors takes about 3.2 s of CPU for each simulated nanosecond at slow, so 1 µs would take about 53 minutes a corner (doc/failures/loop-runtime.md). The bench therefore runs two runs in its place, and its log names the run behind every figure:

| run | blocks | shows |
|---|---|---|
| settling | oscillator and dividers fitted in the same bench run at that corner, every other block on transistors | the lock criterion, from a 300 ps start over 100 reference cycles |
| check_lag, check_lead | every block on transistors, started in lock with fb 40 ps behind or ahead | 32 tank cycles in every fb cycle, and a correction of the right sign in vctrl and in phase |

The fitted oscillator is the quadratic through three tank frequencies that the bench measures on transistors with vctrl held, and it carries the capacitance that the transistor core loads vctrl with, measured in the same run. `make lock-full` runs the whole loop on transistors until it settles instead. That run locked at tt and at slow, and its figures are recorded in doc/failures/loop-runtime.md.

## Loop design

The loop is designed from the oscillator gain that the benches measure, not from a planned value. The pump current is I_cp = 80 µA + 10 µA × code. The `loop` bench measures the tank frequency at two held control voltages around the lock point, takes the chord as Kvco, and sets the code whose I_cp × Kvco lies nearest 150 µA × 470 MHz/V. With R = 12 kΩ, C1 = 14 pF and N = 32 this puts the crossover f_c ≈ I_cp · R · Kvco / (2π N) near 4.2 MHz, with the zero at 0.95 MHz. The ripple capacitor is 0.2 pF drawn, and the varactors add their own load on vctrl (`cvctrl_low_ff`, `cvctrl_high_ff` of the `vco` bench).

The pump reference tracks 1/R of the bias cell's rppd, so that I_cp × R holds within ±8 % over corners (`pump_reference_times_r`). The PFD resets its kit flip-flops through a NAND2 and a delay sized to their minimum reset pulse, and two more flip-flops sample each input on the other delayed by about 240 ps, and window_fail rises when either misses.

## Calibration rules for the controller

The controller is not built yet. These rules are part of its description, and its bench must hold them:

- The first band-search count opens only after the oscillator and dividers run. The sequencer waits longer than the worst start-up time that the bias, ladder, oscillator and dividers show from supply ramp and pd release at every corner, measured on transistors and used in the model. A count that opens before fb runs reads low and keeps a band that is too high.
- The bandwidth trim chooses the side of the tuning curve from its own 1024-cycle count at the middle tap of the selected band, never from the last search count, which may belong to a band that was rejected. The logic bench includes a search whose last bit is rejected, with the lock point on each side of the middle tap.

## Using it

You need ngspice, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), python3 with venv, make, and the `signoff` command. `signoff` is a tool that the project needs and does not contain. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

On a fresh machine these two commands do all the set-up:

| command | what it does | time |
|---|---|---|
| `make lock` | builds the Python environment, runs the closed loop at typical through `signoff sim`, and plots its lock transient to doc/plots/lock_tt.png | about 15 min |
| `make test` | builds the Python environment and passes the unit tests of the project's measurements; .ci/run calls it | under a minute |

Other targets:

| command | what it does |
|---|---|
| `make bench BENCH=vco CORNER=slow` | one bench at one corner |
| `make lock-full CORNER=tt` | the whole loop on transistors until it settles, outside CI |
| `make signoff` | `signoff run signoff/fintank.toml`, every bench at every corner (about 25 min on 8 cores) |
| `make plots` | redraws the tuning curves at typical |

.ci/run checks the machine's tools and the kit, runs `make setup` and `make test`, then `signoff run` on every configuration in signoff/, and fails on any verdict other than SIGNOFF PASS or SIGNOFF OPEN. It prints signoff/pending at the end.

## Files

| path | contents |
|---|---|
| circuits/ | one subcircuit a block, and pll_top.sp |
| benches/ | the benches that signoff runs, and behavioural stand-ins for closing the loop in steps |
| fintank/ | the measurements (frequency, phase offset, spur, overlap, power) and the deck helpers |
| tests/ | unit tests of the measurements on signals with known answers |
| signoff/ | the sign-off configuration, the copy of the specification's limits, and the pending list |
| doc/design_review.rst | the review's findings and what covers each |
| doc/failures/ | one note for each design failure, with its cause and fix |
| doc/plots/ | tuning curves and the lock transient |
