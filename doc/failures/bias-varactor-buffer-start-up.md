# Varactor bias buffers settling past the bias start-up

## What failed

The first buffers for vbias_hi and vbias_lo were an error amplifier into a PMOS pass device, with the outputs pulled down only through their feedback strings. After a 20 ns supply ramp the outputs rose with the supply and overshot, and took hundreds of ns to come back within 5 % (the review's stand-in gave 0.3 to 6.5 us, case U1). With a boost amplifier and a pull-down added, vbias_hi still took 100.5 ns at slow with 300 um of MOS decoupling capacitor, against the 100 ns of the bias start-up row (bias bench at slow, scratch copy of the cell).

## Cause

The decoupling capacitor can only be discharged by the current that the buffer can sink, and a buffer that only sources current charges it as fast as the supply rises. The larger the capacitor, the longer the pull-down needs to take back the overshoot.

## Fix

Each buffer has a second, faster amplifier that drives a wide boost device while the output is below vt and a limited pull-down that acts while it is above, and pd clamps every gate so that the outputs start from 0 V. The capacitor on vbias_hi is 260 um of MOS gate. The bias bench gives 97.6, 96.2 and 83.3 ns at tt, slow and fast over all six outputs. At slow devices and -40 C the start-up takes 103.5 ns, which stays listed with the crossings.
