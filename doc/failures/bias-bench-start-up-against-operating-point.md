# Start-up judged against a stuck value

## What failed

In a scratch start-up run at slow, vbias_hi overshot to 1.10 V and stayed there, discharging at 0.1 mV/ns, while its operating point is 0.96 V. The bench's settling measure takes the final value as the mean of the last tenth of the window, and reported the output as settled in 109 ns.

## Cause

A slow drift over the last tenth stayed inside the flatness test, so a value far from the operating point passed as final.

## Fix

The bench gives each output's operating-point value to the settling measure, which now raises when the final value is more than a fifth of the band (1 %) from it.
