# Class-AB idle buffer sat 5 mV below vctrl

## What failed

The first class-AB version of the pump's idle-branch buffer held idle 5.2 to 5.5 mV below vctrl at tt, slow and fast (DC scratch runs at code 5, vctrl 0.6 V). Each time a branch switches from idle to vctrl its drain node carries that offset into the filter, and 17 mV had once cost 17 ps of static phase error.

## Cause

In the class-AB stage the PMOS mirror outputs feed one gate and the NMOS mirror outputs the other, so each mirror works at its own diode's voltage, except xbfme. That NMOS copies the PMOS half's vctrl branch into a PMOS diode and so sees 0.68 V where its diode sees 0.29 V. The NMOS copied 13 % high at that drain voltage even at 2 um length, and lengthening every mirror to 4 um only brought the offset to 3.4 mV.

## Fix

An NMOS cascode (xbfmc, 4/0.5 um) under that PMOS diode, gated from the class-AB stack's two-diode node ab_n, holds xbfme's drain near its diode's voltage. idle now follows vctrl within +0.6 mV at 0.3 V and −0.9 to +1.2 mV over the rest of the range at tt, slow and fast (DC scratch runs at codes 0, 5 and 15).
