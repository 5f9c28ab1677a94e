# Sign-off over the two-core budget

## What failed

The whole sign-off must fit in 160 CPU-minutes, so that a two-core machine finishes it within CI's 120 minutes. The clean-clone run of commit "CI: count the cores without the OpenMP limit, which nproc honours" took 397 CPU-minutes and 3785 s of wall time on 8 cores, with every bench, corner, sample, row and fault kept. Its CPU table by bench and corner is in the README (Sign-off time).

## Cause

The transistor runs of the `loop` bench alone take 124 CPU-minutes in that run: the two ten-cycle check runs 28 to 32 CPU-minutes a corner, and the 100-cycle settling run 11 a corner. Each check run is the whole PLL on transistors (about 25 ms a time point, 85 % of it in device evaluation) for 65 ns at the notes' 50 steps a tank cycle, and ngspice's truncation control already holds the step near 2 ps, below that maximum. The other benches take 240 CPU-minutes with their faults, so the budget can't be met by cutting the rest either.

## Attempts

1. Cuts in every large bench, measured against each bench's own baseline at slow on the same machine (runs of `signoff sim`, 2026-12-23):

   | bench at slow | before | after (CI run above) |
   |---|---|---|
   | loop | 66.8 | 49.9 |
   | model, with its noise runs | about 29 | 21.1 |
   | pfdcp, nominal and 8 samples | 25.7 | 19.0 |
   | vco | 12.5 | 9.8 |
   | divider, both temperatures | 9.9 | 3.9 |

   The loop bench searches bands on the oscillator alone, takes the oscillator's vctrl load from the core deck, fits its model without the window sweep, and starts its check runs on fb's first edge with two held cycles instead of five. The model bench finds the window in two short runs and stops its start-up run at what it reads. The pfdcp bench makes one search run an end. The vco and core benches use KLU, and the divider reads its chain from 4 ns. One BLAS thread a process took the unit tests from 6.5 to 0.3 CPU-minutes. The whole run gave 397 CPU-minutes.

2. Coarser steps where a figure allowed it, tried and not kept:
   - The settling run at a 25 ps maximum step instead of 10 ps took 430 CPU-seconds instead of 766 at slow, but moved the settled offset from 13.4 to 8.0 ps and the settled vctrl by 1.3 mV (0.75 MHz), which the check runs start from.
   - The pfdcp search and lock runs at 20 and 25 ps moved the static phase error by up to 4 ps, so they went to 10 ps, which costs more (doc/failures/pfdcp-lock-time-step.md).
   - The vco points at a step above 2 ps lower every frequency by several MHz, and a measuring window that opens earlier is not settled (doc/failures/vco-window-still-settling.md).
   - KLU on the whole loop deck took 63.2 CPU-seconds against 63.9 for an open-loop band run at slow, since the matrix solve is 10 % of the run.

3. Fewer runs in place of measured ones:
   - A mismatch sample's static phase error taken from the search line alone, without its lock run, was tried and differed from the lock run by up to 2.9 ps at fast, so it was not kept.
   - One check run in place of two was not tried, because it would leave the drift that both runs share (−19 to −25 ps over ten cycles in the CI run) in the comparison with the model, close to the 20 % row on a 100 ps step.

## Fix

None within the budget. r28_ci_time stays on the pending list with the best figure and the CPU table. The run still lands within CI's 120 minutes on this machine's 8 cores (63 minutes), not on a two-core machine.

The release run on a clean clone of commit fe0bf21 ("Controller through OpenROAD-flow-scripts: ...") took 222 CPU-minutes and 2090 s of wall time on the 8 cores of the machine of a later session, with the flow bench's 11.2 CPU-minutes included. Every bench's CPU time there was 0.5 to 0.6 of its figure in the run above, with the benches unchanged, which points to the machine; no run compared the two machines. It is still over the 160 CPU-minutes. A .ci/run of the next commit on a clean clone of the same machine closed with `CI: wall 1901 s, CPU 201.6 min`, over the 180 CPU-minutes allowed with the flow bench in.

## On the bandgap-fed bias cell

The clean-clone `.ci/run` of commit ba85542, with the varactor gates and the pump reference fed from the bias cell's bandgap, closed with `CI: wall 5891 s, CPU 553.2 min` on 8 cores, against 201.6 CPU-minutes for commit a792b67 before the bandgap. The clean-clone run of commit 64adbf6, with the same design and benches, closed with `CI: wall 4086 s, CPU 387.2 min`, and that of commit 2fdf873 with `CI: wall 3860 s, CPU 367.6 min`. The run of commit 43656a5, after the PFD window and the high-tap preset switch were changed, closed with `CI: wall 3847 s, CPU 364.1 min`, and its CPU table is in the README (Sign-off time).

Cause, from two profiling runs by hand on one oscillator point of that run's `vco` bench at tt (band 3, vctrl 0.5 V), each run alone on the idle machine:

| deck | CPU s | time points | matrix load s |
|---|---|---|---|
| as the bench wrote it | 10.6 | 2723 | 8.0 |
| the bias cell's five outputs held by sources at its operating point | 4.7 | 2806 | 3.3 |
| the cell's 126 resistor segments as ideal resistors | 11.3 | 2766 | not read |

The cell's 125 MOSFETs are evaluated at every one of the tank's 2 ps steps, in every deck that takes the cell's biases, and cost more than the oscillator, divider and driver together. The machine's load adds to it: the same point took 9.5 CPU-seconds in a clean-clone run of commit 45d5e51 and 15 in the run of ba85542.

Not tried: holding the cell's outputs by sources at its operating point in the tuning points of the `vco`, `model` and `stability` benches, which would leave the supply pushing, drift and control-step runs on the whole cell. Those points took 67 of the 512 CPU-minutes that the run's ngspice runs took (summed from the benches' logs of that run, faults included), so even halved they would leave the run near 520 CPU-minutes, with the loop bench's whole-PLL runs (148.5 CPU-minutes over the corners) on the whole cell as they must be; the cut would change the form of three benches for a run still far over the budget. r28_ci_time stays on the pending list.

## On the quiet bias cell

The quiet cell holds 60 MOSFETs against 125, and three cuts were made with it:

- Every bench holds one ngspice run at a time (fintank/spice.py), so that CI's benches side by side never ask for more runs than the machine has cores.
- The varactor-bias fault is read by the bias bench's pushing rows, which take 0.3 CPU-minutes a corner, instead of the whole vco bench at every corner (38.3 CPU-minutes in the run of commit 43656a5).
- The stability bench's linear view keeps the plan's varactor figures, so it runs no varactor step runs of its own.

One oscillator point at slow took 7.5 CPU-seconds with the quiet cell against 13.1 with the former one, each run alone.

The clean-clone `.ci/run` of commit d6a300e with an empty HOME closed with `CI: wall 5472 s, CPU 449.7 min` on 8 cores. It is not a clean figure. A loop bench run at slow, bias bench runs at the crossings and a helper's two vco bench runs shared the machine with it throughout, and the flow bench alone took 19.0 CPU-minutes against 10.3 in the run of commit 43656a5 with the same flow. The model bench stopped early at tt and fast in that run, on an operating point that has since been mended. Its CPU table by bench and corner is in the README under Sign-off time. The loop bench took 144.9 CPU-minutes, a third of the run, and each of its corners runs three whole-PLL transients (settling and two check runs) that no cut above touches.

The clean-clone `.ci/run` of commit 3800507, on the precharged detector flip-flops with 16 mismatch samples at slow, ran with nothing else on the machine and closed with `CI: wall 3579 s, CPU 357.5 min`. The pfdcp bench took 97.7 CPU-minutes (48.2 of them at slow) and the loop bench 91.1. r28_ci_time stays on the pending list with that figure, the best so far.
