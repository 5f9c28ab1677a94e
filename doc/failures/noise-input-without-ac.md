# .noise without an AC input

## What failed

The first pump noise run of the `noise` functions (tt) aborted with "Noise input source vvctrl has no AC value", and no density was written.

## Cause

ngspice needs an input source with an AC value for .noise even when only the output density is read. Giving the held vctrl source an AC value would have driven the node whose current is measured.

## Fix

Every noise deck carries its own source `Vnoise_input` with `ac 1` on a node that drives nothing, and names it as the input.
