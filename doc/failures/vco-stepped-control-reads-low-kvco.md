# Stepped control voltage reads the oscillator gain low

## What failed

The first `vco` bench stepped vctrl through all seven points of a band in one transient and measured each point 1.2 ns after its step. At tt it gave a peak gain of 581 MHz/V and a slope error of 6 % in band 3. Running each point from its own operating point gave 715 MHz/V and 19 % for the same core.

## Cause

The varactor gates are AC-coupled and biased through rppd feeds. With 40 kohm feeds and about 0.9 pF on each gate node the bias settles in about 36 ns. A fast vctrl step moves the gate with it through the varactor, so only part of the step reaches the varactor until the feed has recharged the coupler. The stepped bench therefore measured a faster, smaller gain than the loop sees, and the same effect would put a pole-zero pair near 4 MHz, at the loop's crossover.

## Fix

Every control point is now its own run, started from its own operating point, so the bench reads the settled gain. The gate feeds were cut to 5 kohm and the low segment's bias ladder made stiff (1 kohm units), which moves the pole-zero pair to about 15 to 35 MHz at the cost of about 4 % more tank loss.
