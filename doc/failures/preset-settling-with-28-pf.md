# Preset slower than 150 ns with C1 at 28 pF

## What failed

When C1 grew from 14 to 28 pF (with R halved to 6 kohm for phase margin), the `pfdcp` bench's preset_settle_ns rose from 74, 102 and 56 ns to 128.6, 179.9 and about 95 ns at tt, slow and fast, against at most 150 ns. A scratch run of the bench's own preset deck on the re-sized filter and the first-cut bias cell, with 1.1 pF of core load, read 129.6, 181.9 and 95.0 ns.

## Cause

Two resistances in series charge C1, which is 30.8 pF at slow.

- The bias cell's ladder (4 x 1.5 kohm of rppd, 200 uA) has about 1.26 kohm of source resistance at the outer taps at slow. The tap is pulled down to the old C1 voltage when the gate closes and then recovers with C1.
- The high tap's PMOS gate had its well at vdda. With its source at 0.855 V at slow, body effect raised its threshold to about 0.75 V, so it had little overdrive, and the NMOS beside it was nearly off. It measured 0.33 to 0.36 kohm whether it was 24 or 48 um wide, which is why wider tap gates did not help in the first attempt.

## Fix

Both were changed.

| part | before | after |
|---|---|---|
| ladder (circuits/bias.sp) | 4 x 1.5 kohm, 200 uA, 80 um switch | 4 x 0.75 kohm, 400 uA, 160 um switch |
| source resistance at the outer taps, slow | 1.26 kohm | 0.65 kohm |
| tap gates (circuits/loop_filter.sp) | 12/24 um, wells at vdda | 24/48 um, the high tap's PMOS well on its tap |
| gate resistance at slow, low, middle and high tap | 0.13, 0.89 and 0.33 kohm | 0.06, 0.34 and 0.25 kohm |

The taps stay at a quarter, half and three quarters of vdda (0.2988, 0.5975 and 0.8963 V at tt in the `bias` bench). The high tap's well can sit on the tap because C1 stays within the control range, whose top is at most 15 mV above the high tap (at fast), so that drain junction never conducts.

The `pfdcp` bench now reads preset_settle_ns of 76.7 ns at tt (run `signoff sim signoff/fintank.toml pfdcp --corner tt`, schematic). The slow and fast figures are in the R16 results in the README. A scratch run that presets the middle tap on the real filter settled in 97 ns from 0.3 V and 141.5 ns from vdd − 0.3 V at slow. The middle tap is not part of the bench's preset case.

The stiffer ladder costs 0.24 mW at tt (200 uA more at 1.2 V), and the doubled pump reference 0.024 mW. The `bias` bench reads bias_power_mw of 0.951, 0.776 and 1.131 mW at tt, slow and fast, against 0.69 mW at tt before.
