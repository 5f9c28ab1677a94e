# Start-up loop gain short of 2 on the bias cell's current

## What failed

Once the `vco` bench took its reference currents from the bias cell instead of ideal 100 uA sources, the small-signal loop gain at the middle tap in the slow corner fell to 1.947 to 2.028 (bench `vco`, slow, schematic), with five of the eight bands under 2.

## Cause

The bias cell gives 87 uA into the core's diode at slow, and the plain 26:1 tail mirror then ran the core at 2.26 mA a side against its 2.6 mA design point. The gain moves by about 0.6 % for each 1 % of tail current.

## Fix

A larger plain ratio was tried first. Scratch loop-gain decks at slow gave a least gain of 2.04, 2.09 and 2.13 at 28:1, 29:1 and 30:1, but every larger plain ratio also raised the fixed-band drift at fast (see the note on drift from the bias cell's current). The tail is now a 52:1 mirror with 28 ohm of rppd under each side, which gives 2.5 mA a side at slow and 125 C. The bench reads 2.10 to 2.19 at slow, 2.52 to 2.56 at tt and 2.78 to 2.79 at fast.
