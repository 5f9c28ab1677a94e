# Via2 without endcap at the end of a pair bus

## What failed

DRC of the oscillator core reported 3 violations of M3.c1 (Metal3 endcap enclosure of Via2) after the pair's source and drain connections were given two vias each.

## Cause

The wider cut rows reached past the ends of two Metal3 buses: the lower source bus ended at x = -5.3 um under a source via row that spans -5.45 to -4.65 um, and the innermost drain via row ran up to the bus break at the axis, where the buses cross over.

## Fix

The lower source bus reaches x = -5.6 um, and the drain via row of a unit stops 0.05 um short of the bus end at the axis, which leaves the innermost unit one Via2 on its drain.
