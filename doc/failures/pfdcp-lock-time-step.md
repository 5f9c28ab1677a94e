# Static phase error moved by the lock deck's time step

## What failed

The pfdcp bench was cut down in CPU time. Between runs with different programmed offsets, the static phase error of one case moved by more than a picosecond, with no change to the circuit. At tt, mismatch sample 4, the high end read 10.53 ps in the bench as it was and 12.53 ps after the first cut (runs `build/h-pfdcp/base-tt` and `build/h-pfdcp/v2-tt`, extracted core). Raising the lock deck's largest step from 20 ps to 25 ps also moved the slow corner's low end from 6.77 ps to 6.04 ps.

## Cause

The clock buffers' edges take about 80 ps, and at a 20 ps largest step ngspice crosses each of them, and the PFD's and pump's own edges, in four or five steps. Where those steps fall depends on the programmed offset, so the residual charge in lock moves by a few tenths of a femtocoulomb from one offset to the next.

Lock runs at tt on nominal devices, high end (vctrl 0.9 V), charge of cycle 3:

| programmed offset | 10 ps step: held at the pins | charge | 20 ps step: held at the pins | charge |
|---|---|---|---|---|
| -7 ps | +1.20 ps | +0.002 fC | +1.74 ps | -0.417 fC |
| -5 ps | +3.12 ps | +0.466 fC | +2.88 ps | +0.392 fC |
| -3 ps | +5.13 ps | +0.905 fC | +4.81 ps | +0.560 fC |

At 10 ps the charge grows evenly with the offset (0.23 fC/ps), and zero charge lies at +1.20 ps. At 20 ps the same three points are not on a line.

At slow, mismatch sample 1, high end, five lock runs at 20 ps gave zero-charge offsets from 9.37 to 10.53 ps, while two at 10 ps with different programmed offsets gave 9.02 and 9.01 ps.

## Fix

The lock runs take a 10 ps largest step. The search runs only seed the lock and keep 20 ps. The window run takes 25 ps, because its flags are decided 50 ps or more from the window's edges.

The lock's figure is still one secant step from the held offset, using the search line's slope. That slope is about 14 % below the lock's, so a larger step carries a small error. At slow on nominal devices, the high end read -4.72 ps with a 1.38 ps step, and a further 10 ps lock run at -4.60 ps left -0.006 fC, which puts zero charge at -4.57 ps.

The figures of the bench before the change therefore carry about ±1 ps of numerical error, and the new figures differ from them by up to 1.5 ps at slow. The margin to the 30 ps limit (16.7 ps worst sample at slow) is much larger.
