# Oscillator core and bias cell over their power budget

## What failed

The plan gives the oscillator core 2.4 mW and the bias cell 0.5 mW at tt. The `vco` and `bias` benches of the clean-clone CI run of commit ba85542 read 5.8 to 7.2 mW for the core over the corners (6.5 mW at tt, extracted core) and 1.09 mW for the bias cell at tt. The locked loop's power, 14.25 mW at tt, is within the specification's 30 mW.

## Cause

The core's current is set by the start-up loop gain, which the plan holds at 2 or more in every band at slow. The specification's coil has a Q of 11, about 2 mS across the tank at 6 GHz, and the kit's RF models add the pair's, the varactors' and the bank's losses (doc/failures/vco-start-up-gain-short-at-slow.md). The pair's negative conductance has to be twice all of that, and at 0.13 um its gm per mA does not rise enough at lower current to make up for it.

Of the bias cell's 1.09 mW, 0.41 mW is the current that it delivers: three 100 uA outputs (core, divider and driver) and the pump's 40 uA reference at 1.2 V. That leaves 75 uA of the budget for the bandgap, the Vgs/R core, the two varactor buffers and the preset ladder.

## Attempts on the core

Scratch decks taken from the release run's `vco` bench at slow (clean clone of commit 1f9c766, extracted core with merged fingers, the bias cell) read band 0's loop gain at the middle tap and the core's supply current. The tail current was lowered by diodes in parallel with the core's mirror input, and the pair was scaled in the extracted netlist. None of these changes is in the design.

| core | current at 1.14 V | power | loop gain | resonance |
|---|---|---|---|---|
| as drawn | 4.93 mA | 5.63 mW | 2.25 | 6.133 GHz |
| tail about 60 % | 2.98 mA | 3.40 mW | 1.61 | 6.089 GHz |
| tail about 45 % | 2.21 mA | 2.52 mW | 1.31 | 6.079 GHz |
| tail about 35 % | 1.78 mA | 2.03 mW | 1.12 | 6.078 GHz |
| tail about 45 %, pair halved | 2.16 mA | 2.46 mW | 1.08 | 6.307 GHz |
| tail about 45 %, pair 1.5 times | 2.23 mA | 2.54 mW | 1.39 | 5.871 GHz |
| tail about 45 %, pair doubled | 2.24 mA | 2.56 mW | 1.42 | 5.684 GHz |

1. At the plan's power the loop gain is 1.31, against 2.
2. A narrower pair at that current loses more gm than loss, and the gain falls to 1.08.
3. A wider pair gains little (1.42 at twice the width) and pulls band 0 down by 450 MHz, which the bank cannot give back without losing tuning range.

## Status

Not fixed. The core keeps its 2.5 mA a side, and the row block_power_budget stays on the pending list with these figures. No attempt was made on the bias cell. Its outputs could be cut to 25 uA by larger mirror ratios in the core, divider, driver and pump. That would change four blocks and their mismatch, and it was not tried.
