# Capacitance on vctrl over 0.3 pF

## What failed

The `vco` bench reads 997 fF on vctrl at 0.3 V and 367 fF at 0.9 V at tt (schematic, small-signal at the operating point, band 3), against 0.3 pF planned. At slow it is 944 and 421 fF and at fast 1107 and 359 fF.

## Cause

About 310 MHz of tuning at 6.4 GHz needs about 100 fF a side of large-signal capacitance change. With the tank swing smearing each segment's C-V over about 0.8 V, only 40 % or so of a segment's small-signal capacitance is used inside the control range, and every varactor sits at its full capacitance at 0.3 V. The source and drain junctions add about 150 fF.

## Status

Unmet. Meeting 0.3 pF would cut the tuning range to about a third, which the band plan cannot absorb. The loop filter must take the varactor capacitance as part of C2 (0.4 to 1.1 pF across the control range and corners).
