# Bank bottom plates too close for wide Metal5

## What failed

DRC of the oscillator core reported 2 violations of M5.f at the bank rows (one on each side), after the bank rows first came out of LVS clean.

## Cause

The bottom plates of neighbouring bank bits were 0.4 um apart. The kit's deck asks for 0.6 um between Metal5 lines when one of them is wider than 5 um and they run side by side for more than 10 um, which every bottom plate does. The MIM spacing of 0.6 um alone is not enough, because each plate extends 0.6 um beyond its MIM.

## Fix

The unit rows are 7.6 um apart (1.8 um between MIMs) and the high coupler sits 1.8 um above the low one, so every pair of bottom plates of different nets is 0.6 um apart or more.
