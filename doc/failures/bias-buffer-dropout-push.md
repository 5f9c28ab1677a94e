# Buffer push at 50 mV of dropout

## What failed

At slow devices, -40 C and a supply of 1.08 V, vbias_hi (1.03 V) leaves its pass device 50 mV. With a pass device of W/L 27 at 2 uA, a scratch operating-point run gave a push of 0.10 V/V between 1.08 and 1.14 V, against 0.03 V/V allowed.

## Cause

Near the triode region the pass device's output conductance approaches its transconductance. At 2 uA in W/L 27 it was in moderate inversion, where the ratio is worst, and the error amplifier's gain of 10 could not make up for it.

## Fix

The pass device is 4 units of 4.8u/0.3u (9.6u/0.3u for vbias_hi), a W/L of 64 at 1.9 uA, deep in weak inversion. The gain of 10 is kept, because more gain would bring the gate pole under the output pole. The bench now gives at most 0.024 V/V at every corner it was run at.
