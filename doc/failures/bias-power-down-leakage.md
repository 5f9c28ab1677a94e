# Power-down current at ff and 125 C

## What failed

With pd high, the cell drew 5.4 uA at ff, 125 C and 1.14 V (scratch operating point), against 5 uA allowed. The cell before the bandgap drew 3.7 uA there, mostly through the ladder switch.

## Cause

The two boosters are 80 fingers of 0.5u/0.13u each. With their gates clamped to vdda and their outputs pulled to 0 in power-down, they leaked 1.2 uA together.

## Fix

Both boosters take their source from xbsw, a PMOS switched off by pd. Two devices off in series leak far less. The bench now gives 4.45 uA at ff, 125 C and 1.14 V.
