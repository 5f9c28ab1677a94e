# Ramp headroom lost at slow on the extracted core

## What failed

In the clean-clone CI run on the extracted core, the `model` bench's hot_to_cold case at slow calibrated band 3 at 125 °C with its middle tap forced 88 MHz above the target, locked at 0.405 V, and after the ramp of the measured temperature shift (+57.7 MHz over 1500 reference cycles) held lock with vctrl at 0.285 V. That is 16.5 mV below the 0.3 V end of the control range, so ramp_headroom read −16.5 mV against 0. The largest phase offset over the ramp stayed at 11.0 ps, so the loop did not lose lock. On the schematic the same case kept 11.9 mV (band 4, code 5, ending at 0.313 V).

## Cause

Not shown in full. The extracted core moves more with temperature at fixed band and vctrl at slow (57.7 MHz in the model's two runs, against 52.6 MHz on the schematic), and its tuning curves are steeper at the low end (slope error 11.9 to 17.1 % against 6.7 to 11.0 %, doc/core-extraction-slow.md). Both push the calibrated lock point of a band chosen on the high side closer to the bottom of the range.

## Status

Not fixed, and listed as fintank:spec:ramp_headroom in signoff/pending with its figure. This is the first recorded attempt. The fixes to try are a gentler low end of the varactor C-V (the same cause as the reach rows) or a band search that keeps a band whose middle tap lies within half a band of the target on the side away from the ramp.
