# Fixed-band drift from the bias cell's current

## What failed

With the core fed by the bias cell, the shift at fixed band and vctrl between (-40 C, 1.26 V) and (125 C, 1.14 V) was 61.9 MHz at fast, 47.8 MHz at tt and 38.9 MHz at slow (bench `vco`, schematic). The row allows 50 MHz. With ideal 100 uA sources it had been 5.8 to 10.8 MHz.

## Cause

The bias cell is a Vgs over rppd reference, so its output falls from 109 uA at -40 C and 1.26 V to 81 uA at 125 C and 1.14 V in the fast corner (87 uA at slow). The core's swing follows its tail current, and the tank frequency falls as the swing grows. In scratch points at fast and -40 C, moving an ideal core current from 80 to 110 uA shifted band 3 by -46, -61 and -69 MHz at vctrl of 0.4, 0.536 and 0.96 V, about -2 MHz per uA. Band 3 at its calibrated vctrl moved +59.5 MHz between the two ends, where an ideal source gave -1.1 MHz.

A larger plain tail ratio, tried for the start-up gain, made this worse: the same scratch points moved 70.8 MHz at 30:1 and 77.1 MHz at 34:1.

## Fix

Each tail now has 28 ohm of rppd (w=30u l=3u) under it, with the mirror at 52:1. As mobility falls with temperature the degenerated tail gains on its diode, so the core runs at 2.4 to 2.8 mA a side over every corner and both temperature ends (scratch operating points). The scratch point at fast now moves 11.3 MHz. The bench reads 3.2, 11.2 and 10.8 MHz at slow, tt and fast.

The core then draws 5.90 to 5.95, 6.61 to 6.64 and 7.26 to 7.30 mW at slow, tt and fast (vco_power_mw, middle tap), against 5.23 to 5.27, 6.50 to 6.52 and 7.63 to 7.66 mW with the plain 26:1 mirror on the bias cell. A 56:1 ratio was also run. It gave a least start-up gain of 2.16 at slow, but the larger swing raised the worst slope error at tt from 9.3 to 12.2 % and cost 0.4 mW at tt, so 52:1 was kept.
