# vbias_hi overshoot from its feedback node

## What failed

In start-up decks with a step on vt, vbias_hi overshot its target by 40 to 190 mV, while vbias_lo settled within 15 mV. The pull-down then brought it back only slowly, and vbias_hi took up to 120 ns to settle.

## Cause

vbias_hi is regulated at sh, 0.37 V below the output across Rf, with a current sink below sh. Rf (96 kohm) with the 30 fF of the input pairs and its own capacitance delayed sh by 7 to 15 ns. While the output rose at 15 to 20 mV/ns, sh lagged by 100 mV or more, and the booster released only after the output had passed its target.

## Fix

A second string Rfb of the same size runs from sh to vbias_lo, which is held by its own decoupling. It halves the source impedance at sh, and carries only the two buffers' offset at balance. The input pairs of vbias_hi are smaller (2u/0.25u and 1u/0.25u). The same step deck now settles vbias_hi in 37 to 50 ns without overshoot.

The divider halves the loop gain of vbias_hi, which raised its push at slow, -40 C and 1.08 V from 0.020 to 0.031 V/V. Its pass device is now twice as wide, which gives 0.023 V/V.
