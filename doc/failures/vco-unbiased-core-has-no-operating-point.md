# Unbiased core has no operating point

## What failed

The loop-gain deck of the `vco` bench (tt, schematic) failed with "Transient op failed, timestep too small". It holds every band twice, once with the core biased and once unbiased, and the unbiased copies fed 0 A into ibias.

## Cause

With no current into the mirror diode, the ibias node, the tails and the pair's sources have no defined DC level, and gmin and source stepping both failed.

## Fix

The unbiased copy grounds the core's ibias pin through a 0 V source. The tails are then firmly off and the operating point converges directly.
