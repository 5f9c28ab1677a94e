# Bias cell power over the plan's 0.5 mW

## What failed

The plan's budgets give the bias cell 0.5 mW at tt. The `bias` bench (`signoff sim signoff/fintank.toml bias --corner tt`, schematic) reads bias_power_mw of 1.094 mW at tt, 911.6 uA from 1.2 V. At slow it reads 0.891 mW. Of the tt figure, 339.1 uA (0.407 mW) is delivered to the core, divider, driver and pump, and 572.5 uA (0.687 mW) is the cell's own.

## Cause

A scratch copy of the bench's operating-point deck put a 0 V source in series with every device that draws from vdda. The sources add up to the bench's supply current at both corners. All figures are from the schematic.

| branch | tt, uA | tt, mW | share of the undelivered power at tt | slow, uA |
|---|---|---|---|---|
| outputs ibias_vco, ibias_div, ibias_drv (delivered) | 299.08 | 0.359 | | 259.28 |
| icp_ref (delivered) | 39.98 | 0.048 | | 35.72 |
| preset ladder | 391.69 | 0.470 | 68.4 % | 332.66 |
| Vgs/R core, two branches | 20.12 | 0.024 | 3.5 % | 17.64 |
| Vgs/R output mirror diode (xpd) | 39.93 | 0.048 | 7.0 % | 34.95 |
| Vgs/R start-up | 1.80 | 0.002 | 0.3 % | 1.13 |
| bandgap core | 15.10 | 0.018 | 2.6 % | 13.58 |
| bandgap amplifier with its tail bias | 13.42 | 0.016 | 2.3 % | 11.63 |
| bandgap start-up (su pull-up, sd bleed, its mirror) | 11.69 | 0.014 | 2.0 % | 9.15 |
| vt reference | 9.46 | 0.011 | 1.7 % | 8.48 |
| buffer bias branches (nb, nk, nt) | 9.08 | 0.011 | 1.6 % | 7.98 |
| low buffer error amplifier | 12.63 | 0.015 | 2.2 % | 10.88 |
| low buffer pass device | 2.19 | 0.003 | 0.4 % | 1.92 |
| low buffer boost amplifier | 5.08 | 0.006 | 0.9 % | 4.38 |
| low buffer pull-down control | 4.36 | 0.005 | 0.8 % | 3.74 |
| high buffer error amplifier | 22.92 | 0.028 | 4.0 % | 17.20 |
| high buffer pass device | 3.98 | 0.005 | 0.7 % | 3.45 |
| high buffer boost amplifier | 4.92 | 0.006 | 0.9 % | 4.22 |
| high buffer pull-down control | 4.17 | 0.005 | 0.7 % | 3.47 |
| timer, boost switch, clamps and inverter | 0.00 | 0.000 | 0.0 % | 0.02 |
| total | 911.59 | 1.094 | | 781.50 |

The ladder takes 0.470 mW, more than two thirds of the undelivered power. The other branches together take 180.9 uA (0.217 mW), led by the Vgs/R core with its output diode (61.9 uA), the high buffer (36.0 uA), the bandgap with its amplifier and start-up (40.2 uA) and the low buffer (24.3 uA). The delivered currents alone leave 77.6 uA of the budget, so 0.5 mW cannot be met with the ladder running and the outputs at their present values. With the ladder switch held off, the same deck reads 519.9 uA, 0.624 mW.

The start-up leaves little room for slower internal branches. The present cell settles in 98.46 ns at tt (vbias_lo after pd) and 98.95 ns at slow (vbias_hi after the ramp), against 100 ns.

## Attempts

Each attempt is a scratch copy of the cell, run through the `bias` bench at tt and slow (schematic). The noise cost was read from a scratch .noise run of the bench's operating-point deck at tt, with the cell alone. It gives the output noise of vbias_hi, of vbias_lo and of their plain sum, and the current noise of ibias_vco and icp_ref. The noise bench weights each varactor bias by its measured gain into the tank, and that weighting was not run here, so the sum is only a comparison between attempts.

| noise at tt, present cell | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| vbias_hi (nV/sqrt(Hz)) | 1500 | 586 | 269 | 40.2 |
| vbias_lo (nV/sqrt(Hz)) | 680 | 281 | 86.6 | 8.5 |
| sum of the two (nV/sqrt(Hz)) | 2046 | 818 | 318.5 | 41.3 |
| ibias_vco (pA/sqrt(Hz)) | 76.1 | 26.5 | 13.8 | 11.5 |
| icp_ref (pA/sqrt(Hz)) | 61.4 | 24.6 | 17.0 | 15.4 |

At 1 MHz the largest contributions to vbias_hi come from the path that sets the current sunk from sh (xm2 125, xpb 103, xnb 95 and xsinkh 69 nV/sqrt(Hz)), which the reference filter does not cover. The high buffer's error amplifier devices give about 40 nV/sqrt(Hz) each.

### 1. Ladder of 4 x 1.0 kohm

The ladder units were lengthened from 11.5 to 15.33 um (0.75 to 1.0 kohm each), because the ladder is the largest branch and the preset row at slow had 40 ns in hand.

| figure | present, tt | attempt, tt | present, slow | attempt, slow |
|---|---|---|---|---|
| bias_power_mw | 1.094 | 0.979 | 0.891 | 0.798 |
| startup_ns | 98.46 | 98.46 | 98.95 | 98.95 |
| taps lo, mid, hi (V) | 0.2988, 0.5975, 0.8963 | 0.2991, 0.5981, 0.8972 | 0.2836, 0.5672, 0.8507 | 0.2839, 0.5679, 0.8518 |
| preset_settle_ns of the bias bench (no row) | 139.7 | 171.7 | 171.5 | 210.9 |

Every bias row stays met at both corners, and the noise figures are unchanged. The preset row (preset_settling, at most 150 ns) belongs to the `pfdcp` bench, which was not run. A scratch copy of its preset deck with a 0.944 pF varactor load read 109.8 ns for the present cell at slow (the bench reads 110.3 ns) and 124.7 ns with this ladder. At ss_cold (the same deck on the slow models at -40 C), it read 193.2 ns for the present cell, as the crossing does, and with this ladder vctrl had not come within 1 % of the high tap by the end of the 200 ns preset. Not kept, because it worsens a crossing that already misses.

### 2. Error amplifier tails halved

xth went from 10 to 5 um and xtl from 5 to 2.5 um, because the two error amplifiers take 35.6 uA and their current should only set the final settling.

| figure | present, tt | attempt, tt | present, slow | attempt, slow |
|---|---|---|---|---|
| bias_power_mw | 1.094 | 1.073 | 0.891 | 0.876 |
| startup_ns | 98.46 | 101.26 (vbias_lo after pd) | 98.95 | 100.02 (vbias_hi after the ramp) |
| vbias_hi (V) | 1.0079 | 0.9960 | 0.9604 | 0.9492 |
| vbias_lo (V) | 0.6328 | 0.6275 | 0.5899 | 0.5823 |
| vbias_hi push (V/V) | 0.0014 | 0.0034 | 0.0215 | 0.0214 |
| vbias_lo push (V/V) | 0.00004 | 0.0023 | 0.0063 | 0.0096 |

bias_startup misses at tt and slow, and both settled biases move by 5 to 12 mV. The noise at tt fell slightly (vbias_hi 248 nV/sqrt(Hz) at 1 MHz, the sum 294.5 against 318.5). Not kept.

### 3. Output mirror diode at 20 uA

xn3 was halved to two xn2 units over two Rb units, and xpd to two units, so every output became five times the diode. The current copies and the outputs' current density are unchanged. This aims at the 40 uA diode, the largest branch after the ladder.

| figure | present, tt | attempt, tt | present, slow | attempt, slow |
|---|---|---|---|---|
| bias_power_mw | 1.094 | 1.070 | 0.891 | 0.871 |
| startup_ns | 98.46 | 100.83 (vbias_lo after pd) | 98.95 | 101.39 (vbias_hi after the ramp) |
| ibias outputs settle after the ramp, pd (ns) | 44.3, 32.4 | 59.1, 48.3 | 57.7, 46.8 | 71.9, 62.3 |

The outputs stay at 99.69 uA (86.43 uA at slow). The slower c2 also delays the buffers' tails through nt, and bias_startup misses at tt and slow. The ibias_vco current noise rose from 76.1 to 92.5 pA/sqrt(Hz) at 10 kHz and from 13.8 to 16.5 at 1 MHz, and the varactor biases were unchanged. Not kept.

## Status

Not fixed. No attempt reached 0.5 mW. The lowest figure with every bias row met at slow is 0.979 mW at tt (attempt 1), which is not kept because of the ss_cold preset. Because the ladder is only needed while a preset gate is closed, a ladder switched by the filter's preset code would leave 0.624 mW at tt in lock. That takes a new bias cell port from the filter or the controller and was not tried. Below that, the other branches would have to fall from 180.9 to 77.6 uA, or the delivered currents would have to be cut by larger mirror ratios in the receiving blocks.

Not run: the `pfdcp` bench itself (only the scratch preset deck), the `noise` and `model` benches, so the jitter estimate of attempts 2 and 3 is not known, and the bias bench at the crossings for any attempt. The cell contains no extracted parts, so every figure here is from the schematic.
