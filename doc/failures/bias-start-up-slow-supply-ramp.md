# Bias cell start-up after slow supply ramps and supply dips

## What failed

The bias bench ramps the supply in 20 ns with pd low, and releases pd after 200 ns with the supply up. The cell meets bias_startup in both cases at every corner and crossing. A fresh reviewer ran the first version of the rebuilt cell (commit "Bias cell: 58 MOSFETs, varactor biases through 2.4 Mohm and 10 pF filters, ...") outside that case, with its own decks on the schematic:

| case | result |
|---|---|
| supply ramp of 0.4 us, pd low, tt | icp_ref 76 % and vbias_hi 84 % low 3 us after the ramp |
| supply ramp of 1 us, pd low, tt, ss_cold, ff_hot | icp_ref 62 to 91 % low, both varactor biases about 97 % low |
| supply dip of 1 us to 0.6 V, tt | icp_ref 97 % low after 100 us, the latch still set |
| supply ramp of 0.1 us, fast | core right, but the bypass already open, varactor biases 35 % low at 3 us |

## Cause

Two causes were found in scratch copies of the cell (decks of the reviewer, run again here).

1. The bandgap's second operating point. Below about 0.55 V at -40 C the HBTs carry almost nothing, and the two 143 kohm strings alone hold a = b at any current. In a slow ramp the core stayed there at 10 to 45 % of its current, with node a = b = e (0.454 V at fast after a 0.1 us ramp). The latch's threshold, about a sixth of the running current, lies inside that range, so the latch set and the start-up stopped.
2. The bypass timer runs from pd or the ramp, not from the reference. When the reference comes late, the timer opens the switches first, and the varactor biases then follow through their 2.4 Mohm filters over tens of microseconds.

## Attempts

1. A threshold of about 60 % of the running current, set by a sink copied from the Vgs/R core, with a weak keeper for hysteresis, and the Vgs/R core's own start-up back: the core no longer stayed low, but the 20 ns ramp at tt then took the reference 120 ns and the biases at fast stayed 43 % low at 1 us, because the timer now started at the latch. Not kept.
2. The timer held by the latch (tmr held at vdda while q is low): the timer then started early in slow ramps, while the supply was still too low for the buffers. Not kept.
3. An offset of about 2 mV in the bandgap amplifier (xob 2.5 % wider), which pulls vg down wherever a = b. The bandgap then leaves the low point in every case tried: after 0.1 and 1 us ramps at tt, fast, ss_cold and ff_hot it is within 0.1 % by 3 us after the ramp, and after a 1 us dip to 0.6 V within 0.1 % by 4 us. Kept. It raises icp_ref times R by 1.6 % and the varactor biases by 6 to 13 mV (bias bench at the corners and crossings).

## Status

With attempt 3 the reference always recovers, at every ramp up to 1 us and after a dip. After a ramp of 10 us with pd low it was still 80 to 89 % low 3 us after the ramp at tt, fast and ss_cold, and the varactor biases follow a late reference through their filters over up to about 100 us. The datasheet therefore asks that pd be held high until vdda is within its range, and asserted again after any supply excursion below it. pd releases the start-up within bias_startup at every corner and crossing.
