# Bias start-up slower than the lock budget allows

## What failed

With the 100 uA and 20 uA outputs mirrored straight from the core's PMOS gate node, every output took 136 to 222 ns to come within 5 % of its final value after a 20 ns supply ramp (scratch start-up deck at tt, slow and fast). The start-up budget of the lock sequence is 0.2 us for the bias, the preset and the oscillator together.

## Cause

About 4 pF of output gate capacitance sat on node c, which only the 10 uA of the core branch could slew and settle.

## Fix

The outputs hang on their own diode (xpd, 40 uA), fed by a copy of the core current, and the core keeps only its own two PMOS devices on c. The bias bench now gives a start-up of 45 ns at tt, 58 ns at slow and 38 ns at fast.
