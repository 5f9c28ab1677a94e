# Model bench's cold end at ss_bcs stopped on its time step

## What failed

The model bench at the crossing ss_bcs (ss devices, bcs passives, 125 C, 1.14 V) stopped in run drift_cold, the band held at its middle tap at -40 C, with "Timestep too small; time = 7.84774e-10 ... trouble with node band0" (`make crossings`, the quiet bias cell, extracted core).

## Cause

The run takes the curve points' 3 ps maximum step. A copy of the deck with the former bias cell stopped the same way, so the bias cell is not the cause. The copy ran through with a 2 ps maximum step, and with Gear integration; a smaller gmin and a slower kick did not help.

## Fix

The temperature ends now run at 2 ps, the vco bench's step. A finer step reads the tank a few MHz higher, so a third run at the corner's own temperature, also at 2 ps, is taken as each end's reference, and each end is the middle-tap frequency moved by its change from that run. The ramp cases therefore see the temperature change alone. The third run adds about 10 CPU-seconds a corner.
