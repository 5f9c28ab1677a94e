# Tuning slope error over 8 %

## What failed

The `vco` bench at tt (schematic) reads a worst slope error of 6.5 to 9.3 % across the bands, over the 8 % allowed against each half's chord in bands 5 to 7. At slow it is 6.9 to 11.6 % and at fast 11.0 to 12.1 %.

## Cause

The NMOS varactor (S/D on vctrl, gate AC-coupled) can only be biased up to vdda, which puts the centre of the highest segment's C-V near 0.75 V. The upper half of the control range therefore always loses slope toward vdd - 0.3 V. The shape also moves with the tank swing, which changes with the tail current and the corner.

## Attempts

1. Two equal segments (gates at 0.57 vdda and vdda, 54 um each, 2 mA a side, 50 fF stand-ins for the divider and driver): 13 % in band 3, measured point by point.
2. A bounded Nelder-Mead search over the low gate bias, both widths and both couplers (40 runs, 2 mA a side, stand-ins): best 8.7 % in band 3 and 9.2 % in band 7. At 2.2 mA a side the best of 36 runs was 10.3 and 10.8 %.
3. The same search (30 runs) at 2.4 mA a side with the real divider and driver inputs: best 8.8 and 10.3 %.

Fits to measured single-segment curves (gate biases from 0.35 vdda to vdda, 2 mA a side) reached 2 to 5 % with the two segments biased further apart, but only with about 1.6 times the varactor area and vctrl capacitance.

## Status

Unmet at 8 %. The design keeps two segments (gates at 11/21 vdda and vdda), where bands 0 to 4 meet 8 % at tt. Flatter slopes cost vctrl capacitance, which is already over its budget.

## On the bandgap-fed biases

With the varactor gates fed from the bias cell's bandgap and the segments re-centred for reach (doc/failures/vco-reach-at-crossings.md), the clean-clone .ci/run of commit ba85542 read slope errors of 23.0 to 25.2, 20.7 to 23.4 and 27.5 to 28.5 % at tt, slow and fast on the extracted core, and a highest Kvco of 1014, 1020 and 1040 MHz/V in band 7. Before the bandgap biases the worst was 19.6 %; how much of the rise comes from the re-centring and how much from the new biases was not measured. No further attempt was made on the slope; it stays on the pending list as kvco_budget.
