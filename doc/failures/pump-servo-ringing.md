# Servo loop rang for 100 ns

## What failed

In a scratch step test of the pump at tt (vctrl stepped by 10 mV at 0.6 V, branches idle), the replica node rep rang at about 40 MHz and took over 100 ns to settle, halving only once a period. The net charge per cycle in the `pfdcp` lock decks drifted for the same time, so a short run read a wrong zero-charge offset.

## Cause

The servo amplifier drives about 3 pF of sink gates. With a plain 0.25 pF Miller capacitor around the replica sink, the loop had roughly 20 degrees of phase margin.

## Fix

The Miller capacitor is 1 pF with a 5 kohm rppd in series, which puts a left-half-plane zero near the crossover. rep now settles within 0.5 mV in about 12 ns.
