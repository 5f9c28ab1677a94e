# ISF samples read inside the next kick

## What failed

The first ISF fit of the `noise` functions (tt, band 3, vctrl 0.617 V, 24 kicks of 5 fC, 100 steps a tank cycle) left a residual of 0.11 around a three-harmonic fit, against 0.01 for the same runs read by hand. The rms and dc of the ISF came out at 0.70 and -0.001, so the phase noise would have been read off a wrong curve.

## Cause

Each kick's advance was taken from the last two crossings before the next kick's centre. The kick is a 6 ps pulse, so the crossing nearest the next centre already carried part of the next kick, and some samples mixed two kicks.

## Fix

Crossings within one kick width of a kick are left out on both sides (`guard` of `fintank.isf.kick_advances`). The residual is now 0.010 and the fit gives rms 0.742 and dc +0.007, the same as the hand reading to within the residual.
