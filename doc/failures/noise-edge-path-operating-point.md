# Edge path snapshot without an operating point at slow

## What failed

The first edge path snapshot of the `noise` functions (slow, band 3, vctrl 0.538 V), with the pump on the PFD's outputs and the reference copied from fb, stopped with "Transient op failed, timestep too small". Gmin stepping, true gmin stepping and source stepping all failed. At tt the same deck found its operating point only by source stepping.

## Cause

Nothing in the deck sets the state of the detector's flip-flops at the operating point, so the solver has to settle two bistable loops and the reset path around them at once. The model bench's chain run had met the same problem and starts the flip-flops clear.

## Fix

The snapshot starts with `.ic v(xpfd.qup)=0 v(xpfd.qdn)=0`, as the model bench's chain run does. The operating point then converges by dynamic gmin stepping at slow, with the pump and with the gate capacitors alike. The pump was later taken out of the snapshot again, because the gate capacitors give the same edges on up, upb, dn and dnb within 2 %.
