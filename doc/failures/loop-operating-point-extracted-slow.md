# Loop deck's operating point fails at slow on the extracted core

## What failed

In the clean-clone CI run on the extracted core, the `loop` bench at slow stopped at its phase run (the third open-loop point, pump code 6 and vctrl held at 0.527 V). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice named node xref_buffer.net1 of the reference buffer. The band and slope runs at the same corner had converged.

## Cause

It is the marginal operating point of doc/failures/loop-operating-point.md: the TSPC stages hold floating nodes before the tank starts, and the 1 TΩ ties to ground left the solution balanced on small changes. The extracted core's wiring capacitors were enough to tip it.

## Fix

The loop decks tie every node to ground through 10 GΩ (`.options rshunt=1e10`). The failing phase deck then converged by dynamic gmin stepping, its first method. A tighter gmin (1e-11) with the 1 TΩ ties converged only by source stepping, and more gmin and source steps did not converge at all. The ties draw 100 pA a volt. On vctrl that is about 60 pA, which against the pump's 280 µA moves the static phase error by well under a femtosecond.
