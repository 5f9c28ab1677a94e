# Pump reference times rppd at the corner crossings

## What failed

The bias bench holds icp_ref times the filter rppd (icp_r_v) within 1.5 % over the three sign-off corners: 0.2427 V at tt, 0.2371 V at slow and 0.2357 V at fast. At the crossings it moves far more. The bias bench with `--at` gave 0.2836 V at slow with -40 C (+17 %) and 0.1795 V at fast with 125 C and 1.14 V (-26 %). Scratch operating points at tt gave 0.2599 V at -40 C and 0.2089 V at 125 C.

## Cause

The product is the gate voltage of xn1 times a ratio of rppd, so it follows Vgs. Vgs falls by about 0.5 mV/K, and slow process raises it by about 45 mV. The sign-off corners pair slow process with heat and fast process with cold, so the two shifts cancel there and nowhere else.

## Status

Listed, not fixed. A MOS-only reference can trade the temperature drift for the process spread (about 12 % either way) but cannot remove both. Holding the product at every crossing needs a bandgap-type current, for example from the kit's pnpMPA, which was not attempted. The bandwidth row is judged at the three corners, where the trim budget holds.

## Fix

The bias cell now holds a current-mode bandgap of npn13G2, and icp_ref is that flat voltage over a rppd, so icp_ref times the filter's rppd is a resistor ratio times the bandgap voltage. The bias bench reads 0.2402, 0.2404, 0.2382 and 0.2409 V at ss_cold, ff_hot, ss_bcs and ff_wcs (crossing runs at commit d45f836, "Bias cell: the buffers' error amplifiers regulate to vt through a 0.5 MHz filter"), inside 0.2208 to 0.2592 V.
