# Bias cell's operating point failing in decks of the whole loop

## What failed

With the bandgap in the bias cell, the operating point of the loop bench's run band2 at slow failed: dynamic and true gmin stepping, source stepping and the transient operating point all gave up, with "timestep too small" at the bandgap's HBT xq1 (clean-clone .ci/run of the branch's first commit, and again by hand). The model bench's run middle_b2 at fast stopped at 30 fs at the start-up sense HBT xqs0, and the pump bench's mismatch sweep failed its operating point at tt and in some samples.

## Cause

The loop deck starts at 125 C with the whole loop and the core held by .ic lines. Newton's first steps from zero volts drive the HBTs far forward, and ngspice reports that the temperature limiting function of their self-heating node received NaN before gmin stepping even starts. The bias bench alone, with a few dozen nodes, converges from the same start.

## Fix

The bias cell's HBTs have the kit's self-heating switch off (selft=0): each carries less than 8 uA at 0.7 V, which heats it by 0.07 K through the kit's 11 kK/W, so nothing that the cell does depends on it. A .nodeset of the bandgap's diode nodes a, b and e (0.58, 0.58, 0.52 V) and of the mirror gate vg (0.45 V), which ngspice expands for every instance, starts the bandgap near its solution. It is only a hint; the supply-ramp and pd runs of the bias bench and the start-up bench begin at zero and still check the start-up circuit. The nodeset alone got the run band2 at slow through dynamic gmin stepping but not the run slope; with self-heating off both converge by source stepping (loop bench at slow, runs repeated by hand on the bench's decks).
