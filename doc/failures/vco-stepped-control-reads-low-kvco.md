# Stepped control voltage reads the oscillator gain low

## What failed

The first `vco` bench stepped vctrl through all seven points of a band in one transient and measured each point 1.2 ns after its step. At tt (schematic, 50 fF stand-ins for the divider and driver) it gave a peak gain of 581 MHz/V and a slope error of 6 % in band 3. Running each point from its own operating point gave 715 MHz/V and 19 % for the same core, so the varactor segments had been sized against a false curve.

## Cause

The varactor gates are AC-coupled and biased through rppd feeds. With 40 kohm feeds and about 1 pF on each gate node the gate bias settles in about 36 ns. A fast vctrl step drags the gate along through the varactor, so only part of the step reaches the varactor until the feed has recharged the coupler. The same effect would put a pole-zero pair near 4 MHz, at the loop's crossover.

With 5 kohm feeds the per-point runs still read up to 3.2 MHz off the settled frequency in their 2.2 to 4 ns window, because the gate bias shifts while the oscillation builds up.

## Fix

Every control point is now its own run from its own operating point, and the segments were sized again on those curves. The gate feeds are 2 kohm. The window then reads within 0.1 MHz of the settled frequency (band 3, 0.8 V, tt), and a 20 mV control step gives 81 % of its frequency change at once and all of it within 15 ns. The 2 kohm feeds cost about 10 % more tank loss, which the tail current covers.
