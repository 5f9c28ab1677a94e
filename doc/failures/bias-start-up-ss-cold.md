# Varactor bias start-up past 100 ns at slow devices and -40 C

## What failed

At the crossing ss_cold (ss devices, wcs passives, -40 C, 1.14 V), vbias_hi comes within 5 % of its final value 103.5 ns after the start of the 20 ns supply ramp, against the 100 ns of the bias start-up row (bias bench at the crossing, `make crossings`). Every other output and corner is within it: 97.6, 96.2 and 83.3 ns at tt, slow and fast.

## Cause

The high buffer slews its 260 um MOS decoupling capacitor with the boost device and then carries the bandgap's own start-up overshoot, about 4 % on vbias_hi, which only its 4 uA standing load and a pull-down that turns on late take back.

## Attempts

Scratch copies of the cell, start-up deck of the bias bench at ss_cold and tt, settling to 5 % after the ramp (R) and after pd (P):

1. Decoupling capacitor 200 um: R 97 ns, P 90 ns at ss_cold, but the overshoot grew to 1.071 V against 1.033 V, and at tt the ramp case went past 100 ns once a bleed was added.
2. 200 um with a 2 uA or 4 uA bleed from vbias_hi: 97 to 125 ns at ss_cold and 128 to 139 ns at tt, because the buffer can source only a few times its tail current and its settled value fell by 10 to 30 mV.
3. 230 um: R 100 ns, P 93 ns at ss_cold, and 104 ns after pd at tt.
4. Boost amplifier tails twice and three times as wide, at tt: the buffers' settled values moved by 40 to 80 mV.

None holds 100 ns at every corner with the settled values kept, so the cell keeps 260 um and the miss stays listed with the crossings. A buffer with a real class-AB output, whose pull-down acts on a few mV of overshoot, is the fix that these point to.

## With the reference filter

The reference filter (doc/failures/bias-reference-noise-jitter.md) moved the figures to 107.1 ns at ss_cold (vbias_hi) and 100.1 ns at ss_bcs (vbias_lo), against 98.5, 99.0 and 77.2 ns at tt, slow and fast (bias bench at the crossings and corners, commit "Bias cell: the buffers' error amplifiers regulate to vt through a 0.5 MHz filter"). Scratch copies at ss_cold:

5. Bypass switches four times as wide: 107.6 ns, so the switches' resistance is not the cause.
6. Timer capacitor twice the area: 107.3 ns, so the bypass does not open before the outputs settle.
7. A quarter of the resistor and four times the capacitor: 105.5 ns at ss_cold, but 110.6 ns at ss_bcs, where the larger capacitor held on vbias_lo slows that output.

Taking the resistor out altogether gave 105.2 ns, so about 2 ns of the 3.6 ns comes from the resistor's own capacitance on vt. The cell keeps the committed filter.

## Rebuilt cell

The cell was rebuilt with each varactor bias behind a passive filter whose resistor a timer bypasses, buffers with a plain PMOS pass device and a pull-down that fades with the timer node, and the bandgap's start-up latched off (commit "Bias cell: 58 MOSFETs, varactor biases through 2.4 Mohm and 10 pF filters, ..."). The boost amplifiers, their pull-down paths and the 260 um MOS capacitor are gone. bias_startup then read 66.7, 81.7 and 65.2 ns at tt, slow and fast, and 75.1, 76.3, 79.1 and 70.6 ns at ss_cold, ff_hot, ss_bcs and ff_wcs (bias bench on scratch copies of the cell with its nulling resistors, schematic), so the row holds at every corner and crossing with 18 ns of margin or more.
