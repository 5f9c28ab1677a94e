# Start-up run with no free-running fb period

## What failed

The model bench at the crossing ss_bcs stopped with "start-up bench gave start-up 1.09e-07 s and free-running fb None Hz" (model bench through `make crossings`, the quiet bias cell, extracted core). The start-up bench reads fb's rate between pd's release and the tank's start, and the model runs fb at that rate until start-up ends.

## Cause

The quiet bias cell brings the core's current up within a few ns of release at ss_bcs, so the tank started before fb made a whole period of its own. The bench then had no rate to give, and the model refused the missing figure.

## Fix

When fb makes no whole period before the tank starts, the bench takes fb's rate before the tank as the tank's settled rate over 32, says so in its log, and the model bench names it. A unit test holds both cases.
