# Flip-flop reset-to-Q mismatch set the pulse ends

## What failed

In the first mismatch run of the `pfdcp` bench at tt (two samples), sample 1 read a static phase error of 45 ps against 17 ps nominal, with only 0.2 % of pump current mismatch. Its up pulse ended 15.6 ps before its dn pulse.

## Cause

Each pulse ended on its own flip-flop's RESET_B-to-Q edge. That path in sg13g2_dfrbp_1 runs through five stages of 0.42 um devices, and its mismatch was several picoseconds in every sample (PFD-only scratch runs with eight seeds).

## Fix

Both pulses now end on one signal, reset_late (reset_n through a kit buffer), through a NAND of equal size on each side whose 6 um pull-up makes the edge fast. The gate ends the pulse about 130 ps before either flip-flop's own edge at tt. In scratch runs with five seeds the pulse-width difference at the PFD outputs then varied by about 1 ps.
