# Varactor bias buffers too slow to charge their decoupling

## What failed

The first buffers took about 400 ns to charge their outputs, against a start-up budget of 100 ns. Each output carries at least 12 or 15 pF of MOS decoupling.

## Cause

The pass device is a 4:1 copy of the diode at its gate node, which keeps the loop stable with the large decoupling capacitor. The most the gate node can draw is the amplifier's tail, so the pass device gives at most 4 x 9.6 uA, about 2.5 mV/ns.

## Fix

A second, small pair (the booster) drives an 80-finger PMOS through its own diode, and conducts only when the output is 6 times (vbias_lo) or 8 times (vbias_hi) weaker than the reference on that pair's side, about 40 mV below target. A comparator on the same pair switches a pull-down of a few hundred uA when the output is about 20 mV above target. Neither conducts at balance, so they change neither the operating point nor the loop. The bench now gives 64 to 99.5 ns for the two outputs at the seven corners it was run at. The margin is smallest for vbias_hi at slow and -40 C.

Note that the first booster mirrored a 0.15 um diode into 0.5 um fingers. The narrow device has a much lower threshold, and the booster gave 36 uA where 270 uA was expected. The diode and the booster now use the same finger.
