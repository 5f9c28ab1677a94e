# vco bench stops on the extracted core when cold

## What failed

On the extracted core at slow, the vco bench's drift case ran band 3 at −40 °C and 1.26 V with vctrl at 0.96 V, and ngspice stopped with "Timestep too small" on node xcore.bank2_p at 1.06 ns, as the tank grew after its kick. The bench printed no figure at that corner. The same points had run on the schematic.

## Cause

It is the trap that the start-up run and the ss_bcs crossing met before: trap integration at the bench's 3 ps maximum step fails where the tank's growth is fastest. The extracted core's bank node, with the switch on and its wiring capacitors, is where it gave way here.

## Fix

The oscillator points run at a 2 ps maximum step (STEP_PS in benches/vco.py). The failing point then ran in 14.7 s and gave its frequency. A point takes about 1.5 times as long as at 3 ps, so the vco bench's limit is 60 minutes.
