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

The lock's figure is still one secant step from the held offset, using the search line's slope. That slope is 10 to 15 % below the lock's, because the search's charges are measured while vctrl moves, so a larger step carries a larger error. With the search at 20 ps the lock at tt was held 2 to 4 ps late and the figure came out up to about 0.5 ps low (nominal devices, high end: 0.79 ps against 1.20 ps). At 10 ps the search at tt, high end, puts zero charge at +1.87 ps, 0.7 ps late, and the figure reads 1.05 ps against 1.20 ps. At slow on nominal devices, the high end now reads -4.59 ps after a 0.39 ps step, and a separate 10 ps lock run held at -4.60 ps left -0.006 fC, which puts zero charge at -4.57 ps. At tt a second 10 ps lock run, held where the bench put zero charge, left -0.02 to -0.05 fC, so the bench reads at most 0.2 ps low there:

| tt case | bench | second lock run |
|---|---|---|
| nominal, low end | 5.53 ps | 5.71 ps |
| sample 6, low end | 14.83 ps | 14.94 ps |
| sample 6, high end | 9.95 ps | 10.02 ps |

The figures of the bench before the change therefore carry up to about 1.5 ps of numerical error, and the new figures differ from them by as much. The margin to the 30 ps limit is much larger.
