# Start-up loop gain short of 2 at slow

## What failed

With 0.9 mA a side and then 2 mA a side the small-signal loop gain of band 0 at the middle tap, slow corner, schematic, with 50 fF stand-ins for the divider and driver inputs, was 1.7 and then 2.02 against the budget of 2.

## Cause

The kit's RF models (rfmode=1) give the pair and the varactors large losses at 6 GHz. The coil alone is about 2.1 mS at 6 GHz, and the pair adds about 0.5 mS, the varactors 0.4 to 0.6 mS and the bank about 0.2 mS. A varactor of L = 0.5 um in 1 um fingers has a Q of only 3 to 5. Widening the pair adds as much loss as transconductance.

## Fix

The varactors use L = 0.35 um in fingers of 12 to 18 um, which the model gives a Q of 6 to 10, and the tail mirror was raised to 22:1 (2.2 mA a side). The gain at slow is now 2.10 to 2.21 at the middle tap. The core then draws about 5.5 mW at tt, over the 2.4 mW planned. At vctrl = 0.3 V the slow-corner gain is 1.89 to 1.95, so the oscillator is started at the middle tap as the sequencer does.
