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

The oscillator is fitted in the same bench run at the same corner. The tank frequency is measured open loop, with vctrl held, at the middle of the supply, at 0.15 V towards 6.4 GHz and at the interpolated preset. The quadratic through these three points sets the fitted oscillator. The bench log names the run behind each figure.

Times measured at tt, every block on transistors, one ngspice process at a time:

| run | simulated | CPU |
|---|---|---|
| band (3 of them), slope | 7 ns each | 33 to 35 s each |
| phase | 15.8 ns | 68 s |
| settling | 516 ns | 138 s |
| check_lag, check_lead | 62 ns each | 297 s and 321 s |
| whole bench | | 16 minutes |

At these rates the full form (FINTANK_LOOP_FORM=full, the same open-loop runs followed by 60 reference cycles on transistors) needs about 26 minutes at tt. This is over the 25 minutes allowed for the tt run, so CI uses the two-run form at every corner. The full form stays available for a recorded run outside CI.
