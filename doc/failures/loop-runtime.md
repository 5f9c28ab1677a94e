# Whole transistor loop too slow for a 1 us run

## What was timed

A 20 ns slice of the `loop` bench's deck, with every block of pll_top on transistors, was run at the slow corner (ss, 125 °C, 1.14 V, wcs passives). It used band 3, pump code 4 and vctrl 0.57 V, with the pump enabled at 5 ns. The run used one ngspice thread on the shared 8-core machine.

| deck, slow corner, 20 ns | accepted steps | CPU |
|---|---|---|
| whole loop on transistors | 7732 | 63.4 s |
| the same with the KLU solver | 7443 | 62.6 s |
| pump behavioural, the rest transistors | 7884 | 56.7 s |
| PFD behavioural (XSPICE), the rest transistors | 22648 | 108.2 s |

At 3.2 s per simulated ns, 1 us would take about 53 minutes a corner. That is over the 30 minutes allowed, so the `loop` bench runs the two-run form by default.

## Where the time goes

The mean step is 2.6 ps, close to the 3.1 ps planned. Device evaluation sets the cost: KLU saves nothing. The PFD's kit flip-flops and delay cells, together with the pump, take the larger share of each step. Mixing XSPICE bridges with transistor blocks triples the step count, because every bridge event is a breakpoint. A swap run with the PFD on transistors and XSPICE dividers ran past signoff's 40-minute limit at tt for 422 ns.

A settling run that keeps the 6.4 GHz tank would therefore save little, since the PFD and pump stay on transistors in it. The fitted oscillator of the settling run runs at its frequency divided by 32 instead, and the fitted dividers pass its phase on. The settling run then takes steps of tens of picoseconds between edges. The ÷32 count is checked on transistors in the other run.

## The two-run form

| run | blocks | checks |
|---|---|---|
| settling | fitted oscillator and dividers, everything else on transistors | lock criterion from a 300 ps start, 100 reference cycles |
| check_lag, check_lead | every block on transistors, started in lock with fb 40 ps behind or ahead | 32 tank cycles in every fb cycle, and a correction of the right sign in both vctrl and phase |

In the check runs the pump runs from the start into the held vctrl, and only the hold ends half a cycle before the first compared edge. After cp_en rises the transistor pump settles over more than ten cycles, and with cp_en rising at release that transient swamped the correction (+1.6 mV and +8 ps at tt, against +16 mV and +66 ps now). The settling run keeps the controller's order, cp_en rising as the hold ends.

The oscillator is fitted in the same bench run at the same corner. The tank frequency is measured open loop, with vctrl held, at the middle of the supply, at 0.15 V towards 6.4 GHz and at the interpolated preset. The quadratic through these three points sets the fitted oscillator. Its load on vctrl is fitted too. Two runs step the held vctrl by 50 mV at the lock point, one on transistors (run capacitance) and one with the fitted blocks and no oscillator load (run capacitance_fitted), and the difference in the charge delivered over 5 ns is the core's share. At tt it came to 655 fF at 0.605 V, against the 300 fF the behavioural core carried before. The bench log names the run behind each figure.

Times of the `loop` bench at tt through `signoff sim`, every block on transistors, one ngspice process at a time (FINTANK_JOBS=1) beside one other loop run:

| run | simulated | wall time |
|---|---|---|
| band (three of them), slope | 7 ns each | 38 to 46 s each |
| phase | 15.8 ns | about 1.5 min |
| settling, 10 ps maximum step | 516 ns | 5.4 min |
| check_lag, check_lead | 62 ns each | 5.2 and 5.3 min |
| whole bench | | 20.5 min |

With the default of two jobs the check runs go side by side, which brings the bench to about 15 minutes. The settling run's maximum step also bounds how finely it resolves the PFD and pump pulses, because the step stays at its maximum through the edges. At 25 ps the lock offsets moved in 21 ps jumps and the run took 2.3 min. At 5 ps it took 9.6 min for the same verdict. The bench uses 10 ps, a fifth of the lock window.

The full form (FINTANK_LOOP_FORM=full) makes the same open-loop runs and then 100 reference cycles on transistors, the same count as run settling. At slow the closed run took 71 minutes of CPU for 513 ns, and the runs at tt and fast were still going after 81 CPU-minutes. CI uses the two-run form at every corner, and the full form stays available for a recorded run outside CI (`make lock-full`). Its closed run is allowed 150 minutes, because the 40 minutes that every other run of the bench is allowed would stop it.

## Recorded full-form runs

The runs at 100 cycles, and what the figures show about the offset at which run settling ends, are recorded in [Full-form loop runs](../loop-full-runs.md). The 60-cycle runs below were judged over cycles 40 to 60, which the design review's finding R18 reads as the main reason for their larger offsets.

The full form was run once at tt and once at slow with `FINTANK_LOOP_FORM=full signoff sim signoff/fintank.toml loop --corner CORNER`, outside CI. Those runs predate the 1 TΩ node ties of the loop decks (loop-operating-point.md) and have not been repeated since. Every figure below comes from the run `closed` of those benches, every block on transistors, started 300 ps off.

| corner | settled within 50 ps after | lock offset, last 20 cycles | vctrl drift, last 20 cycles | power | wall time |
|---|---|---|---|---|---|
| tt | 18 cycles (90 ns) | 41.4 ps | 0.98 mV | 13.35 mW | about 28 min |
| slow | 41 cycles (205 ns) | 49.9 ps | 1.55 mV | 10.55 mW | over 50 min |

Both locked by the README's criterion. At slow the offset ends within 0.1 ps of the window's edge, so the margin there is nil. The fast run was cut short by the end of a working session and has no result.
