# Model and stability benches over their CPU share

## What failed

The whole sign-off must fit in 160 CPU-minutes so that a 2-core machine finishes within CI's 120 minutes, and it took about 240. The `model` bench at slow on the extracted core took 22.5 CPU-minutes, of which about 3.8 were the noise runs of benches/noise.py and 1.3 the controller's cocotb runs. The `stability` bench, which runs six times in a sign-off (three corners, and the three again with fault_filter_resistor), repeated the middle-tap and curve runs of the model bench.

| run, slow, model bench | CPU | what it is read for |
|---|---|---|
| startup_oscillator | 535.9 s, 79547 time points | start-up time, fb's free-running rate |
| detector | 224.7 s, 49 reference cycles | reset pulse, window, flag delay |
| chain | 81.5 s | divider delay |
| middle_b0 to middle_b7 | 7 to 8 s each | every band's frequency at the middle tap |
| curve_b2_* and curve_b3_* | 7 to 9 s each | tuning curves of the bands that hold 6.4 GHz |
| pump, drift_cold, drift_hot | 21.1, 11.9 and 8.8 s | pump table, temperature ramp cases |

## Cause

Each run was sized on its own, and some of them measured what another run already had or what no figure reads.

- The start-up run went on 40 ns past the point where its settled window first held, at a 2 ps maximum step throughout.
- The detector stepped fb through all 21 offsets of the 5 ps grid on each side, although only the two offsets that bracket each edge set the window.
- The curve point in the middle of each curve sat at vdd/2, 2.8 mV from the middle tap, so the middle-tap run of that band and the curve run were two runs of nearly the same deck.
- At slow the hot end of the temperature ramp is the corner's own 125 °C, and at fast the cold end is its own −40 °C. That drift run was the band's middle-tap deck again, and gave the same frequency to the last digit.
- The stability bench measured the curve of every band that 6.4 GHz can fall in, although its linear view reads only the chosen band.

## Detector flag depends on the previous cycle

The first two-run search put each tested offset right after a cycle in lock. On the lead side at slow this raised window_fail at 243.25 ps, where the full sweep, which comes from 238.25 ps, keeps it low, and the full sweep's edge lies at 250.75 ps. The lag side matched. fb's low time before the tested edge is 2.5 ns less the offset change, and the fb-side RC of the window clock has not settled to the same point after a jump of 240 ps as after one of 5 ps. The window that the model needs is the one of slowly moving offsets, as in acquisition. Each tested offset therefore follows its grid neighbour 5 ps nearer lock, and a lead-in cycle at that neighbour is put in where the previous cycle is not already there. Only the tested cycles' flags count.

## Fix

| change | where | what still stands |
|---|---|---|
| The oscillator run stops 75 ns after release instead of 120, and the settled swing is read over the last 10 ns instead of 20. At slow, where the tank starts last, the swing first holds within 2 % over 10 ns 63 ns after release. | benches/startup.py | fb start and the free-running rate come from the same time points, since the run is the same up to the new stop. Start-up is the preset settling time at every corner (121, 155 and 95 ns), 69 to 109 ns after the tank start, which now reads 33.1, 45.7 and 26.2 ns (47.3 ns at slow before). |
| The detector finds each edge in two runs. The first holds the four lock cycles and the offsets 225, 250 and 275 ps, and the second the grid offsets between the two coarse offsets that bracket the edge, each tested offset after its grid neighbour. 31 cycles instead of 49. | benches/model.py, detector() | The same pair of grid offsets brackets each edge, so the window edges are those of the full sweep. The reset pulse comes from the same first four cycles. |
| `measure_blocks(..., window=False)` runs the lock cycles alone, for the reset pulse, and holds the window and its delay as NaN. | benches/model.py | For a loop that is already locked, where window_fail never acts. |
| The curve point in the middle is placed at the middle tap, and the band's middle-tap run serves as it. | benches/model.py, curves() | Every band keeps its middle-tap frequency and five curve points. The curve's interpolation between 0.435 and 0.705 V moves by up to 0.2 % in slope. |
| The drift end at the corner's own temperature takes the middle-tap frequency. | benches/model.py, temperature_shift() | Same deck, same value. |
| With `linear` set, the nearest band at the middle tap is measured first and alone if its own curve reaches 6.4 GHz. Otherwise the bench measures as before. | benches/model.py, tuning_of() | The model bench picks the nearest band that reaches the target, so the stability bench reads the same band's curve. |

Three cuts were tried and left out:

- The three kit cells on fb in the start-up deck cost about a quarter of each time step. Replaced by their 6.5 fF small-signal input capacitance, they moved fb's free-running rate at slow from 80.33 to 80.46 MHz, so they stay.
- The chain run's two fb edges give delays 0.1 to 0.35 ps apart (701.20 and 701.30 ps at slow, 483.99 and 484.34 ps at fast). The chain is still settling between them, so the second edge is not redundant and the run keeps its 10.6 ns.
- A larger maximum step before pd is released would save the 15000 time points of the first 30 ns, but ngspice holds one maximum step for the whole run, and 5 ps stops the run at fast where the tank starts (failure note "Start-up oscillator run stops at fast where the tank starts").

## Results

Every figure comes from `FINTANK_JOBS=3 signoff sim -j 1 signoff/fintank.toml BENCH --corner CORNER` on the extracted core, with the other blocks on their schematics. Bandwidth, phase margin and Kvco are the model's. At slow the figures before the change come from the unchanged model bench, run from a copy of the tree. At tt and fast the detector before the change is the former 49-cycle run at the new lock point, and the start-up figures are those of the last CI run.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| start-up (ns) | 121 | 121 | 155 | 155 | 95 | 95 |
| fb free-running (MHz) | 108.0 | 107.96 | 80.333 | 80.333 | 175.4 | 175.37 |
| reset pulse (ps) | 267.771 | 267.771 | 376.131 | 376.131 | 193.016 | 193.016 |
| window, lagging and leading (ps) | 245.331, 259.813 | 245.331, 259.813 | 239.251, 250.750 | 239.251, 250.750 | 232.744, 237.358 | 232.744, 237.358 |
| flag delay (ps) | 1053.17 | 1053.39 | 1289.59 | 1289.71 | 758.03 | 758.33 |
| Kvco at the lock point (MHz/V) | 530.55 | 530.02 | 566.42 | 565.34 | 467.79 | 468.78 |
| bandwidth (MHz) | 4.694 | 4.690 | 4.451 | 4.443 | 4.254 | 4.262 |
| phase margin (deg) | 62.59 | 62.59 | 63.75 | 63.76 | 61.02 | 61.02 |
| stability phase margin (deg) | 63.00 | 63.00 | 64.45 | 64.45 | 61.02 | 61.02 |

The tt and fast tuning figures before the change were computed from the new runs' parameters with each curve's middle point at vdd/2 again, from one extra run of each curve band, and match the last CI run (4.69 and 4.25 MHz). The flag delay moves by 0.1 to 0.3 ps because the detector runs place their time steps differently. The lock times (3.775, 4.415 and 4.415 us), trimmed codes and ramp headroom (25.4, −16.5 and 82.2 mV) are unchanged.

With the filter fault applied to a copy of the tree, the stability bench at slow read a phase margin of 9.9 deg, so design_phase_margin still fails.

CPU, model bench at slow, both runs back to back on the same machine:

| run | before | after |
|---|---|---|
| startup_oscillator | 554.6 s, 79547 points | 343.7 s, 54235 points |
| detector, detector_fine | 226.5 s | 85.0 and 53.5 s |
| chain, middle taps, pump (same decks) | 223.8 s | 186.3 s |
| curve runs | 96.2 s, 10 runs | 82.1 s, 8 runs |
| drift runs | 20.7 s, 2 runs | 13.6 s, 1 run |
| ngspice without the noise runs | 18.96 min | 12.90 min |
| with the cocotb runs and the bench's Python | 20.7 min | 14.6 min |

The machine was shared with other benches, and the runs with the same deck in both columns differ by up to 25 %. Scaled to the per-run CPU of the baseline run, the bench at slow now takes about 12.5 CPU-minutes of ngspice without the noise runs, and about 14 with the cocotb runs. The stability bench measures 15 decks instead of 21 at slow and 26 at tt and fast, about 1.9 CPU-minutes a corner at the baseline's per-run CPU.

## Status

The model bench is still about 4 CPU-minutes over the 10 it was aimed at, and more than half of what is left is the start-up oscillator run at its 2 ps step. Its first 30 ns, the supply ramp with pd high, take 15000 of its 54235 time points.
