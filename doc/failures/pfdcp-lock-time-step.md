# Zero-charge offset moved by the lock deck's time step

## What failed

The pfdcp bench was cut down in CPU time, and one of the cuts raised the largest time step of its lock and search decks from 20 ps to 25 ps (200 points a reference cycle). At slow on nominal devices the low end's static phase error then read 6.04 ps, against 6.77 ps before the change (run `build/h-pfdcp/v1-slow-nom`, extracted core).

## Cause

The clock buffers' edges take about 80 ps, and ngspice crosses them at the largest step, so each edge gets four or five points. Where those points fall depends on the programmed offset, and the zero-charge offset (the held offset at the pins less the residual charge over the search line's slope) moves with them.

The same lock deck was run at several largest steps and programmed offsets, with the search line's slope of the same run held fixed. Low end, slow, nominal devices, fb programmed 17.6 ps early:

| largest step | held at the pins | residual, cycles 2 to 4 | zero-charge offset |
|---|---|---|---|
| 10 ps | -6.09 ps | +0.160 fC | -6.96 ps |
| 15 ps | -6.19 ps | +0.134 fC | -6.92 ps |
| 20 ps | -6.40 ps | +0.091 fC | -6.90 ps |
| 25 ps | -5.62 ps | +0.098 fC | -6.15 ps |

High end, slow, mismatch sample 1, cycles 2 and 3:

| largest step | programmed offset | held at the pins | zero-charge offset |
|---|---|---|---|
| 20 ps | +1.30 ps | +10.84 ps | +10.53 ps |
| 20 ps | +1.53 ps | +10.90 ps | +10.50 ps |
| 20 ps | +1.67 ps | +10.56 ps | +9.59 ps |
| 20 ps | +1.81 ps | +10.62 ps | +9.37 ps |
| 20 ps | +2.00 ps | +10.96 ps | +9.50 ps |
| 10 ps | +1.53 ps | +10.67 ps | +9.02 ps |
| 10 ps | +1.81 ps | +10.97 ps | +9.01 ps |

At 20 ps the figure therefore carries a numerical spread of about 1.2 ps, and it reads up to 1.5 ps above the 10 ps figure. At 10 ps two programmed offsets agree within 0.01 ps.

## Fix

The lock and search decks keep the 20 ps step, as before the CPU cut, so that their figures compare with the earlier runs. Only the PFD's window run takes 25 ps, because its flags are decided 50 ps or more from the window's edges.

## Status

Open. A lock run at 10 ps takes about 30 s instead of 20 s at slow for four cycles, about 0.35 CPU-minutes more for each of the 27 pfdcp benches of a sign-off run. The static phase error's margin (16.4 ps worst sample at slow against 30 ps) is much larger than the spread.
