# Sense node in the bias cell's nodeset stopped the runs at fast and slow

## What failed

With v(sc)=0.02 and v(su)=0.02 added to the bias cell's nodeset, the release run of commit 12ab9da failed the model, stability and loop benches at fast with "Timestep too small" at the sense HBT xqs0 31 fs into the oscillator's curve runs, and the loop bench at slow with "Transient op failed" on its settling run.

## Cause

The terms had been added for the pfdcp bench at the ss_cold crossing, whose mismatch run failed its operating point without them. They start Newton with the sense HBTs deep in saturation. At -40 C and in the whole loop at slow that start leaves an operating point from which the first time step cannot go on. The same decks with the two terms taken out, and every other line unchanged, ran through (scratch copies of the failing decks, 0.2 to 0.3 ns).

## Fix

The nodeset is back to the bandgap's own four nodes. The pfdcp and model benches at ss_cold, which stop on the same HBTs with the default settings, are run outside CI with other simulator settings (Block benches at the crossings).
