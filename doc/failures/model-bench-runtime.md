# Model bench near its 30-minute limit at tt

## What failed

In the clean-clone CI run the model bench took 29 minutes of wall time at tt with FINTANK_JOBS=2, against its 30-minute allowance. The start-up runs had one ngspice slot to themselves, and every block run queued on the other, so the block runs alone set the wall time: eight middle_b* runs of about 45 s, the curve runs of about 20 s each, the detector run of 7.7 minutes and the chain run of about 3 minutes, then the logic, drift and noise runs.

## Cause

The wall time was set by the order of the runs more than by their cost.

- The start-up runs' slot stood idle once startup_oscillator had ended, while the block runs still queued on the other.
- Each middle_b* run carried the loop filter, preset to the middle tap, only to hold vctrl at the tap while the tank ran.
- The noise runs of the divider chain (chain_edges, chain_snapshot, chain_noise) waited for the oscillator, pump and filter noise runs, although they need nothing from them.

The CPU time that the start-up bench printed for startup_oscillator (1147 s in CI, the "19 CPU-minutes") was not that run's own. It was the child time of the whole bench process over the run, so it also counted every block run that ended meanwhile on the other slot.

## Fix

| change | where |
|---|---|
| Every ngspice run takes one of FINTANK_JOBS slots of the process, so that the start-up runs and the block runs share both slots, and no bench runs more than FINTANK_JOBS at once. | fintank/spice.py, run() |
| The start-up runs start in the background at every FINTANK_JOBS, and the block runs get every slot. | benches/model.py, measure_and_fit() |
| The filter run goes first, and the middle_b* runs hold vctrl at its middle tap through 100 ohm, as the curve runs do. The model ties vctrl to the tap while preset, so the tap's own voltage is the one its figure needs. | benches/model.py, middle_taps() |
| The divider chain's noise runs go in a second thread beside the other noise runs. | benches/noise.py, sources() |
| The start-up bench reads each run's CPU from ngspice's own count (rusage time). | benches/startup.py, simulate() |

With the filter preset, vctrl sat up to 4.0 mV above the tap at tt and at slow in the CI run. Holding it at the tap moves the middle-tap frequencies by up to 3.4 MHz at tt (band 7, 6.8993 to 6.8959 GHz) and by up to 3.6 MHz at slow. The bench no longer checks how far the running tank lifts vctrl off the tap while preset. The preset run of the start-up bench still checks that vctrl settles on the tap.

The detector run was left as it is. A 50 ps maximum step in place of 20 ps cut it from about 170 s to 126 s at tt, but it moved the window edges from 245.3 and 259.8 ps to 225.5 and 235.4 ps, so the step sets those figures. Its sweep of fb offsets from 200 to 300 ps on each side was kept, because the window moves inside that range with the corner.

## Results

Each run was `signoff sim signoff/fintank.toml model --corner CORNER` from this worktree, on the schematic with estimated wire loads. The machine has 8 cores and was shared with other runs throughout (load average 5 to 6), so the wall times are those of a loaded machine. The start-up oscillator run was first made with gear at 5 ps and then with trap at 2 ps (failure note "Start-up oscillator run stops at fast where the tank starts"). Every figure that the bench prints was the same in both runs of each corner.

| run | FINTANK_JOBS | wall time | startup_oscillator |
|---|---|---|---|
| tt, trap at 2 ps | 2 | 14.3 min | 554 s, 82454 time points |
| slow, trap at 2 ps | 1 | 19.6 min | 437 s, 75713 time points |
| fast, trap at 2 ps | 2 | 15.4 min | 606 s, 96761 time points |
| tt, gear at 5 ps | 2 | 12.0 min | 68601 time points |
| slow, gear at 5 ps | 2 | 8.2 min | 48461 time points |
| fast, gear at 5 ps | 1 | 23.9 min | 549 s, 87499 time points |

The startup_oscillator times of the trap runs are ngspice's own count. Those of the gear runs at tt and slow are left out, because they were read from the child times, which counted the other runs too.

| figure | tt | slow | fast |
|---|---|---|---|
| bandwidth | 4.396 MHz | 3.830 MHz | 3.787 MHz |
| phase margin | 62.84 deg | 64.41 deg | 60.49 deg |
| jitter | 0.634 ps | 0.896 ps | 0.413 ps |
| lock time | 3.775 us | 3.775 us | 3.775 us |
| trim time | 11.375 us | 11.375 us | 11.375 us |
| trimmed code | 5 | 5 | 6 |
| start-up | 121 ns | 155 ns | 95 ns |
| bandwidth of the forced cases | 4.062 to 4.281 MHz | 4.048 to 4.361 MHz | 3.833 to 4.439 MHz |
| phase margin of the forced cases | 62.91 to 63.01 deg | 63.80 to 64.20 deg | 60.54 to 60.80 deg |
| ramp headroom | 111.5 and 148.3 mV | 62.3 and 95.4 mV | 76.7 and 121.3 mV |
| ramp offset | 0.44 and 0.52 ps | 4.15 and 4.50 ps | 3.28 and 3.66 ps |
| divider delay | 639.2 ps | 855.7 ps | 484.0 ps |

At tt every figure but the middle-tap frequencies and what follows from them matched the CI run. The forced cases moved by at most 0.011 MHz and 0.004 deg, and the ramp headroom by up to 1.3 mV.

In the tt run with trap at 2 ps the block runs were done about a minute and a half before startup_oscillator, which ran 562 s of wall time from the start. That run, then the logic runs (about 1.5 minutes) and the noise runs (2.7 minutes) set the bench's wall time. The 2 ps step costs about 1.2 times the time points of the 5 ps gear run at tt. A start-up run that stops as soon as its criteria are met was not tried, because the settled swing that the tank start is judged against is read over the run's last 20 ns.
