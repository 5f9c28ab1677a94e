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

The search and lock runs take a 10 ps largest step. The window run takes 25 ps, because its flags are decided 50 ps or more from the window's edges.

The lock's figure is still one secant step from the held offset, using the search line's slope. That slope is 10 to 15 % below the lock's, because the search's charges are measured while vctrl moves, so a larger step carries a larger error. With the search at 20 ps the lock at tt was held 2 to 4 ps late and the figure came out up to about 0.5 ps low (nominal devices, high end: 0.79 ps against 1.20 ps). At 10 ps the search at tt, high end, puts zero charge at +1.87 ps, 0.7 ps late, and the figure reads 1.05 ps against 1.20 ps. At slow on nominal devices, the high end now reads -4.59 ps after a 0.39 ps step, and a separate 10 ps lock run held at -4.60 ps left -0.006 fC, which puts zero charge at -4.57 ps. Second 10 ps lock runs, held near where the bench put zero charge, show how far the bench's figure lies from the zero that they find (the fast case also at a 5 ps step):

| case | bench before the change (20 ps) | bench now | second lock runs |
|---|---|---|---|
| tt, nominal, low end | 6.95 ps | 5.53 ps | 5.71 ps |
| tt, sample 6, low end | 15.96 ps | 14.83 ps | 14.94 ps |
| tt, sample 6, high end | 11.99 ps | 9.95 ps | 10.02 ps |
| fast, sample 1, low end | 13.74 ps | 10.73 ps | 11.10 ps (5 ps step: 10.98 ps) |
| fast, sample 3, high end | 5.91 ps | 1.61 ps | 1.69 ps |

The bench now reads up to 0.4 ps low where its secant step is largest (3 ps at fast), because of the search slope.

The figures of the bench before the change therefore carried up to about 4 ps of numerical error at fast and 2 ps at tt, and the new figures differ from them by as much. The margin to the 30 ps limit is much larger.

## Status

A second lock run at the corrected offset, with the secant between the two lock runs, would remove the remaining 0.4 ps, at about 20 s of CPU for each end and run.
