# Via stacks on small heads under the minimum metal area

## What failed

The first complete oscillator core layout failed DRC (`signoff run signoff/vco_core.toml --only drc`) with 10 violations of M2.d and 5 of M3.d (minimum Metal2 and Metal3 area of 0.144 um²). A later run found 3 more M2.d violations.

## Cause

The via stacks that land on the rppd heads (pull-up ends, gate feed to vdda, first ladder unit) used the head's own footprint of 0.46 x 0.3 um, which is 0.138 um² on every intermediate metal. The inverter inputs had Metal2 pads of 0.3 x 0.3 um.

## Fix

`Sketch.stack` in layout/vco_core.py stretches each pad above Metal1 along its longer side to at least 0.15 um², and the inverter input pads are 0.3 x 0.5 um.
