# No operating point with the TSPC at slow process and -40 C

## What failed

The divider bench run at the slow corner with the temperature moved to -40 C (`signoff sim signoff/fintank.toml divider --corner slow --at temp=-40`) stopped in its oscillator deck: "Transient op failed, timestep too small", with gmin and source stepping both failing. Dropping cells one at a time showed that the deck converged without the TSPC and failed with it.

## Cause

With its clock held still, as in an operating point, some TSPC nodes are driven by neither network (a stage's output while its clock is low and node b is high). Cold, the devices' leakage is too small to define them and the matrix is nearly singular.

## Fix

The divider bench adds `.options rshunt=1e12`, which ties every node to ground through 1 Tohm, a current of about 1 pA. The run then converges at every corner and crossing tried. Any deck that holds div16_tspc, including the top level, needs the same option.
