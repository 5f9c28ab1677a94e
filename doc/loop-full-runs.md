# Full-form loop runs

The `loop` bench's full form runs the whole PLL on transistors from a 300 ps start for 100 reference cycles, the same count as run settling of the two-run form. Both forms are therefore judged over cycles 80 to 100, by the lock criterion of the README. You start the full form at one corner with `make lock-full CORNER=slow`. CI does not run it.

The closed run of the full form is allowed 150 minutes, against 40 minutes for every other run of the bench, and `make lock-full` runs signoff with every time limit tripled, because the bench takes longer than its 60-minute sign-off limit.

## Runs at 100 cycles

The full form was run at the three corners side by side, one ngspice process each, with `FINTANK_JOBS=1 FINTANK_LOOP_FORM=full signoff sim CONFIG loop --corner CORNER --out build/signoff/full-CORNER`, where CONFIG includes the sign-off configuration with every time limit tripled. The two-run row comes from run settling of one loop bench run at tt at the same commit, which was stopped before its check runs. Every figure is from the schematic.

| corner | form, run | cycles judged | lock_offset_ps | locked | wall time | CPU time |
|---|---|---|---|---|---|---|
| slow | full, run closed | 80 to 100 | 30.96 | 1 | 78.8 min | 78.9 min |
| tt | full, run closed | none | none | not finished | 92.2 min, stopped | 81.9 min in run closed, stopped |
| fast | full, run closed | none | none | not finished | 92.2 min, stopped | 81.1 min in run closed, stopped |
| tt | two-run, run settling | 80 to 100 | 12.18 | criterion met by run settling, no check runs | 14.1 min for run settling | not recorded |

At slow the bench chose band 4 and pump code 5, and the loop settled within 50 ps after 24 cycles (120 ns), with a vctrl drift of 0.19 mV over the last 20 cycles and 11.85 mW. Over cycles 80 to 100 fb leads ref by 31.0 to 27.9 ps and still moves by 0.13 ps a cycle at the end. An exponential fitted to cycles 60 to 100 (and to 70 to 100, and to 80 to 100) ends at −24.1 (−24.6, −24.9) ps with a time constant of 31 (28, 26) cycles, close to the 34 cycles of R times C1. The transistor loop at slow therefore comes to rest about 24 to 25 ps with fb ahead, and about 6 ps of the 31 ps is tail that has not died away by cycle 100. The fit is an extrapolation, not a longer run.

The closed run at slow took 71 minutes for 513 ns, about 8.3 s of CPU per simulated ns, 2.6 times the 3.2 s that the 20 ns slice at slow gave. The runs at tt and fast had not finished when they were stopped after about 81 CPU-minutes in run closed. ngspice writes the waveform only at the end of a run and the bench prints nothing during it, so how far they got is not known and they give no figure. Their open-loop runs chose band 3 and code 6 at tt and band 2 and code 7 at fast.

## Why run settling ends 12 ps off at tt

The pfdcp bench's latest run at tt gave a static phase error of 6.9 and 1.7 ps at the two ends of the lock range, yet run settling ends 12.2 ps off at tt. The pfdcp bench was not run again for this record. The figures below were read from the saved waveforms and per-cycle record (lock.csv) of run settling of one loop bench run at tt, two-run form, at the same commit as the full-form runs above. It chose band 3 and pump code 5 (260 µA) and settled from vctrl 0.6045 V. Its oscillator and dividers are fitted, and every other block is on transistors (schematic).

The fitted divider's output is a tanh slicer, so fb rises within a single time step. The maximum step of 10 ps also sets the step across each fb edge, and the points of that step are locked to the breakpoint of the reference edge. The PFD therefore sees fb's edge at one of a few fixed positions 10 ps apart, while the fitted oscillator's phase, from which the bench reads the judged offset, moves smoothly.

| cycles | judged offset | fb edge at the PFD, after ref | R-C1 node change per cycle |
|---|---|---|---|
| 60 to 65 | −4.2 to +0.2 ps | −4.5 ps | −0.206 mV |
| 67 to 88 | +2.1 to +11.1 ps | +5.45 ps | −0.107 to −0.109 mV |
| 89 to 93 | +12.0 to +11.5 ps | +15.2 to +15.5 ps | −0.058 to −0.012 mV |
| 94 to 99 | +11.1 to +11.4 ps | +5.7 to +14.8 ps | −0.058 to −0.025 mV |

Over cycles 67 to 88 the judged offset grows by 9 ps, but the PFD sees the same edge, so the net charge stays at about −3.2 fC a cycle (0.108 mV on about 30 pF of C1, ripple capacitor, pump and oscillator). When the seen edge jumps by 10 ps, the net charge rises by about 2.9 fC, close to the 2.6 fC that 10 ps of 260 µA gives. Taken together, the net charge in this run is zero with the seen fb edge about 16 to 18 ps behind ref. The loop comes to rest near there, and the judged offset, read from the smooth phase and calibrated by the mean delay of the sliced edges over the whole run, ends 3 to 4 ps lower. Over cycles 80 to 100 the judged offset runs from 5.7 to 12.2 ps, and the last six cycles lie between 11.3 and 11.4 ps.

The run settling's offset over cycles 80 to 100 is thus not the tail of a linear settling. It is a drift across one 10 ps step of the PFD's view of fb, towards a zero-charge point well outside the pfdcp bench's 6.9 ps.

The full-form run at slow also rests far from zero, about 24 to 25 ps with fb ahead, with no fitted block and a 3.1 ps step. The fitted run at slow was not repeated at this commit, so the two forms cannot yet be compared there. What sets either zero-charge point is not shown by these runs. The two benches differ as follows, and none was changed alone:

- The pfdcp bench drives ref and fb through the same kit buffer from equal 40 ps ramps, whose breakpoints place time points on every edge. In run settling, only ref comes through the kit buffer, and fb comes from the slicer in one 10 ps step.
- The PFD and pump pulses in run settling are resolved to the 10 ps step, against the pfdcp bench's steps at its breakpoints.
- vctrl sits at 0.605 V in run settling, between the two ends at which the pfdcp bench searches.
- The pfdcp bench takes its pump reference from an ideal source (the design review's finding R20), and the loop from the bias cell.

The divider delay is inside the loop and ahead of the PFD pins at which both forms are judged, so it can change the settling transient but not the offset at which the net charge is zero. A step of 1 ps or less near fb's edge in run settling (the design review's finding R23) would show how much of the 16 to 18 ps is the step. It has not been run.
