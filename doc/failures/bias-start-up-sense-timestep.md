# Tank run stopping at the bias cell's start-up sense HBT

## What failed

At the crossing ss_cold the pump bench's oscillator run kvco_1 stopped 1.28 ns in with "timestep too small", trouble with the bias cell's start-up sense HBT xqs0 (`make crossings`, pump bench at ss_cold; twice, the second time in its own run folder).

## Cause

Once the bandgap runs, the four sense HBTs pull su low through the cascode xsc and sit saturated on sc. Only their junctions and one source load sc, so in a run that shakes the supply with the tank the node had almost no capacitance to hold its step.

## Fix

A 6 fF cmim from sc to vss. With it the run completes (the same deck by hand). A 37 fF capacitor completed it too, but delayed the start-up release so that the varactor biases took 5 to 7 ns longer to settle and tt went past 100 ns; 6 fF costs under 2 ns (start-up deck of the bias bench at tt and ss_cold, scratch copies of the cell).
