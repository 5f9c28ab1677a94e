# Varactor bias buffers with little phase margin

## What failed

A fresh reviewer broke each buffer's loop at its feedback gate in the first version of the rebuilt bias cell and read 21 to 25 degrees of phase margin for the low buffer and 35 to 47 for the high one in operation, with 5.3 to 6.8 dB of gain margin for the low buffer. A 2 uA current step at tt rang at about 90 MHz for five cycles. While the timer holds the bypass switches closed, with the 10 pF filter capacitor on each buffer, the margins were 23 to 39 degrees.

## Cause

Each buffer is an error amplifier into a PMOS pass device with a 0.15 pF Miller capacitor straight from the output to the pass gate. The capacitor's right-half-plane zero and the output pole sit close to the 50 to 100 MHz crossover.

## Attempts

Loop gain of both buffers at tt, slow at 1.08 V, fast, ss_cold and ff_hot, and start-up of the bias bench at slow, ss_bcs and ss_cold (scratch copies of the cell, schematic):

| Miller capacitor | series rppd | phase margin, operation | phase margin, bypass closed | bias_startup at slow |
|---|---|---|---|---|
| 0.15 pF | none | 21 to 47 degrees (reviewer) | 23 to 39 degrees | 82.7 ns |
| 0.6 pF | 7.8 kohm | 76 to 99 degrees | 31 to 46 degrees | 117.1 ns |
| 0.15 pF | 7.8 kohm | 44 to 67 degrees | 27 to 43 degrees | 82.1 ns |
| 0.15 pF | 15.6 kohm | 62 to 86 degrees | 31 to 48 degrees | 81.7 ns |

## Fix

The last row is kept: 15.6 kohm of rppd in series with each Miller capacitor. The margins with the switches closed stay low, but that state lasts only while the timer runs, and the start-up transients of the bias bench settle within bias_startup at every corner and crossing.
