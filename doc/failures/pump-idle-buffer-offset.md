# Idle-branch buffer offset at the top of vctrl

## What failed

At tt, with vctrl held at 0.9 V, the `pfdcp` bench's zero-charge search put the static phase error at 12.6 ps, against 0.9 ps at 0.3 V. Replacing the idle-branch buffer by an ideal follower in a scratch deck moved the 0.9 V figure by 17 ps.

## Cause

The first buffer was a single-stage pair of five-transistor amplifiers. Its loop gain was about 26, so idle sat 17 mV below vctrl at 0.9 V. Each time the up branch switched from idle to vctrl, the up source's drain node (about 0.25 pF) moved by those 17 mV and its charge went into the filter.

## Fix

The buffer is now two-stage: a rail-to-rail input stage built like the servo amplifier, whose output swing does not depend on vctrl, and a PMOS common-source output stage with a Miller capacitor and a 4 kohm zero resistor. idle now follows vctrl within about 4 mV over the lock range at tt. Later the up-source units were made smaller (6/1 um), which also shrank the drain node.
