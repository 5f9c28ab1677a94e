# Open-loop tuning points taken at the wrong vctrl

## What failed

The first two-run `loop` bench at tt, with every block on transistors, slipped cycles in its settling run and never locked. Its fitted oscillator had a local gain of 59 MHz/V and a curvature of -2.9 GHz/V², so the fit peaked near 0.61 V. The three open-loop points it was fitted to were 6.4158 GHz at 0.600 V, 6.3409 GHz at 0.450 V and 6.4110 GHz at 0.568 V. The last two imply 500 and 151 MHz/V, against about 490 MHz/V from the `vco` bench at tt in the same range.

## Cause

The open-loop runs set vctrl by .ic and then left it floating on the filter with cp_en low. Two effects moved it:

- The disabled pump still switches at every PFD pulse. Its source and sink nodes, left near vdda and 0.86 V, share their charge with vctrl. After the first up pulse vctrl stood 45 mV above the C1 node and relaxed towards it with R times the capacitance on vctrl (about 14 ns), so a later pulse landed before the first had gone.
- The tank couples about ±15 mV of ripple onto vctrl through the varactors.

The 0.568 V point was read from a longer run than the others, after more pulses, so its vctrl was furthest from the value the fit assumed.

Note that this is harmless in the controller's sequence, because the filter's preset gates hold vctrl while cp_en is low. It only matters where vctrl floats with the pump off. Whether the pump should park its source and sink nodes at vctrl while disabled is left to the pump's designer.

## Fix

The bench now holds vctrl through a 1 S conductance from a bench source until the pump is enabled, and releases it in 10 ps. Every open-loop point is read at exactly the voltage it names, in the same 3 to 7 ns window after start-up. The closed runs then start from a clean state: vctrl and the C1 node both sit at the preset, and fb's phase is the same as in the open-loop run that placed the reference. A hysteresis switch (`sw`) was tried first and stalled the first time step on the all-transistor deck, so the hold is a behavioural conductance.
