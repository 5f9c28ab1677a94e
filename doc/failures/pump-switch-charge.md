# Switch charge moved the phase error with vctrl

## What failed

With 10 um PMOS and 3 um NMOS steering switches, the zero-charge offset of the `pfdcp` bench differed between the two ends of the lock range by 19 ps at tt and 30 ps at fast (for example +13 ps at 0.3 V and -17 ps at 0.96 V at fast). In eight-seed scratch runs the error also moved by 10 to 15 ps from sample to sample.

## Cause

Two effects. The PMOS main switch's channel charge and its turn-on point grow with vctrl, and the NMOS switch's shrink, so the charge the switches add each cycle depends on vctrl. And with complementary gate drives crossing at mid-supply, both switches of a branch were nearly off at the crossing near the ends of the range, so the source's drain node jumped and its charge depended on the switches' thresholds.

## Fix

The switches are now 5 um (PMOS) and 3 um (NMOS), and the PFD drives the dump switches make-before-break (a NOR on the up side and a NAND on the dn side), so a branch never has both switches off. The main-driver ratio (7.5/2.2 um) was then set to centre the error. The nominal `pfdcp` runs now read +5.8 and +2.5 ps at tt, +1.5 and -0.6 ps at slow, and +6.7 and -2.5 ps at fast (vctrl at 0.3 V and at vdd - 0.3 V), and the worst of eight mismatch samples is 17.1, 15.0 and 14.7 ps.
