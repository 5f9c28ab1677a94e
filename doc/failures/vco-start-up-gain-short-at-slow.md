# Start-up loop gain short of 2 at slow

## What failed

The small-signal loop gain of band 0 at the middle tap in the slow corner (`vco` bench, schematic) was 1.7 with 0.9 mA a side, 2.02 with 2 mA a side (50 fF stand-ins for the divider and driver), and 1.99 to 2.01 with 2.4 mA a side once the real divider and driver inputs were in. The budget is 2.

## Cause

The kit's RF models (rfmode=1) give the pair and the varactors large losses at 6 GHz. The coil alone is about 2.1 mS at 6 GHz, and the pair adds about 0.5 mS, the varactors and their feeds 0.5 to 0.7 mS, the bank about 0.2 mS and the divider and driver inputs about 0.1 mS. A varactor of L = 0.5 um in 1 um fingers has a Q of only 3 to 5. Widening the pair adds as much loss as transconductance, and wider bank switches (44 um a unit) gained only 1 %.

## Fix

The varactors use L = 0.35 um in fingers of 12 to 18 um, which the model gives a Q of 6 to 10, and the tail mirror is 26:1 (2.6 mA a side). The gain at slow is now 2.12 to 2.21 at the middle tap. The core then draws 6.5 mW at tt, well over the 2.4 mW planned. At vctrl = 0.3 V the slow-corner gain is 1.95 to 2.00, so the oscillator should be started at the middle tap, as the sequencer does.
