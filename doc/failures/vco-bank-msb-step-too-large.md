# Bank MSB step too large

## What failed

At tt on the schematic the band steps of the `vco` bench, scaled to 6.4 GHz by the cube of frequency, were 110 MHz for bit 0, 117 MHz for bit 1 and 124 MHz for the bit 2 transition (band 3 to 4). The MSB step came close to the 125 MHz band-step budget.

## Cause

Each switch node had one 40 kohm rppd pull-up whatever the bit's weight. The resistor's own capacitance to substrate (a few fF) adds to the off-state capacitance of the node, which is relatively largest for bit 0, so bit 0 switched less capacitance than its share.

## Fix

The pull-ups are repeated with the capacitor units (one, two and four a node), so every part of the bank scales with the bit weight. The steps are now smooth in the cube of frequency.
