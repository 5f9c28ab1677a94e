# Start-up run over its CPU budget

## What was timed

The start-up bench (benches/startup.py) ran one transient from the supply ramp through pd falling at 30 ns. The target was about 4 CPU-minutes a corner. Every run below used one ngspice thread, at tt.

| deck | simulated | maximum step | time points | CPU |
|---|---|---|---|---|
| pll_top, pump off, reference low | 80 ns | 3 ps | 30512 | 233 s |
| the bench's own instances with the disabled pump | 80 ns | 3 ps | 30373 | 189 s |
| the bench's own instances, no pump | 80 ns | 3 ps | 30075 | 76 s |
| the bench's own instances, no pump | 260 ns | 3 ps | 123746 | 559 s |
| the bench's own instances, no pump | 300 ns | 5 ps | 113896 | 483 s |
| the bench's own instances, no pump (model bench under signoff) | 400 ns | 5 ps | 157975 | 1404 s |

## Cause

The disabled pump costs more than the whole oscillator and divider chain, so the bench leaves it out, together with the PFD, whose three fb input cells are kept as the fb load. Once the tank runs, the truncation error holds the step near 2 ps, and no larger maximum step can be used (failure note "Start-up deck stops where the tank starts"). The preset is the slowest piece. vctrl closes on the middle tap with a time constant of about 47 ns at tt, set by C1 through the ladder and the preset gate, so vctrl comes within 1 % of the tap about 130 ns after pd falls. In a single run the tank must be simulated over all of that time.

## Fix

The bench now makes two transients from the same supply ramp and pd release, and start-up is still the latest of tank start, fb start and preset settling.

- The oscillator run holds the whole deck as before, with the 5 ps maximum step, and stops 120 ns after release. It gives tank start, fb start and the free-running fb rate.
- The preset run keeps the filter, the bias cell, the coil and the oscillator core with its tail mirror grounded, so the core never starts. The dividers and the driver are left out. It runs until 570 ns after release with a 200 ps maximum step and gives the preset settling time. The middle tap that it is judged against comes from the operating point of the same deck with pd low.

The held core was chosen over a fixed capacitor for vctrl's load. vctrl sweeps from 0 V to the tap during the preset, and the held core keeps the varactors' C-V on vctrl over that whole sweep, which a capacitor measured at one voltage would not. At tt, the 1 ns means of vctrl in the preset run stay within 0.4 mV of those of the single 400 ns run from 45 ns after release on, and within 0.3 mV from 85 ns on, against a 6 mV settling band. Only while the tank starts do they differ by up to 9 mV, when vctrl is still about 190 mV below the tap. Maximum steps of 20 ps, 100 ps, 200 ps, 500 ps and 1 ns in the preset run at tt moved the 1 ns means by at most 0.13 mV from the 20 ps run and all gave 128.0 ns.

The oscillator stop was set from a 200 ns run at slow, cut at 10 ns steps. At slow the swing first holds within 2 % over the 20 ns settled window when the run stops 80 ns after release, so the stop at 120 ns leaves 40 ns of margin. Because vctrl is still rising at the stop, the settled swing reads slightly low and the tank start slightly early. Against the single 400 ns run the tank start is 0.3 ns early at tt, and at slow it is 0.6 ns earlier than from the 200 ns run. If you move the stop, check the slow corner first, because the tank starts latest there.

## Results

All figures come from the schematic with estimated wire loads. The split runs were made outside signoff, by running the bench directly in a scratch folder with the environment that signoff gives the model bench, its cell netlist, and a corner header with the model sections that signoff uses for tt and for slow (ss, 1.14 V, 125 C, passives at wcs). The single run is that of the model bench under signoff at tt.

| figure | tt, single run | tt, split | slow, split |
|---|---|---|---|
| start-up | 128.0 ns | 128.0 ns | 165.0 ns |
| tank start | 33.9 ns | 33.6 ns | 47.8 ns |
| fb start | 29.2 ns | 29.2 ns | 41.8 ns |
| preset settling | 128.0 ns | 128.0 ns | 165.0 ns |
| fb free-running before the tank | 111.2 MHz | 111.2 MHz | 78.2 MHz |

| corner | run | simulated | maximum step | time points | CPU |
|---|---|---|---|---|---|
| tt | startup_preset | 600 ns | 200 ps | 3073 | 6.3 s |
| tt | startup_oscillator | 150 ns | 5 ps | 50387 | 391.7 s |
| slow | startup_preset | 600 ns | 200 ps | 3068 | 7.6 s |
| slow | startup_oscillator | 150 ns | 5 ps | 40390 | 325.3 s |

## Status

The bench now costs about 6.6 CPU-minutes at tt and 5.6 at slow, against 23.4 for the single run at tt. It is still over the 4-minute target, and nearly all of it is the oscillator run. The fast corner has not been run with the split bench. With C1 at 28 pF the preset run still has room (at most 570 ns after release), and a preset that has not settled by its end fails the bench. vctrl will then rise more slowly during the oscillator run, so the settled swing will read further below its final value.
