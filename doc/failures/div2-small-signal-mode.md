# CML divider stuck in a small-signal mode

## What failed

A divider with a 4 um hold pair, 1.4 kohm loads and a 4 um bias diode divided 4.5 to 10 GHz with 0.1 V a side in scratch sweeps at the slow corner, but those decks started each latch from an initial condition. Started from the symmetric state, as at power-up, the scratch chain deck at slow with 0.1 V a side at 6.4 GHz gave one fb edge every 51 input cycles, and the divider's output swung only 0.12 V. With no input the divider ran at 5.0 GHz with almost no swing, where the kicked divider had run near 3.7 GHz with 0.4 V.

## Cause

The narrow hold pair at the lower bias current left each latch short of the gain it needs to be bistable. The four-stage ring of track and hold pairs then oscillates as a small-signal ring near 5 GHz, and a 0.1 V clock cannot pull that oscillation to half the input frequency. Only a large initial swing put it in the latching mode.

## Fix

The hold pair is 5 um, the loads 1.6 kohm and the diode 3.5 um (about 340 uA a clock device), and the track pair 9 um. Every sweep since starts from the symmetric state, with the master outputs' wire estimates unequal by 1 fF. From there the divider free-runs at 3.6 GHz (slow), 3.7 GHz (tt) and 3.9 GHz (fast) with 0.4 V a side, and divides 5.0 to 9.5 GHz with 0.1 V a side at all three corners (scratch decks with the converter as load). A 3 um hold pair falls back into the small-signal mode, so the margin is about 1.5 um.
