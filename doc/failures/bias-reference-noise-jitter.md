# Bandgap noise on the varactor biases over the jitter limit at slow

## What failed

With the buffers regulating straight to the bandgap node vt, the jitter estimate at slow read 1.96 ps, of which the source bias took 1654 fs (model bench at slow, extracted core, before the filter; 1305 fs at fast). The jitter row allows 1.5 ps.

## Cause

The bandgap's mirror, its emitter resistor and its amplifier put about 0.37 uV/sqrt(Hz) at 1 MHz on vt. Both buffers carry it to vbias_hi and vbias_lo with unity gain, and through the varactors' gain into the tank it lands inside the loop bandwidth, where the loop cannot suppress it.

## Attempts

Scratch copies of the cell, noise run of the bias cell weighted by each bias's gain into the tank, and the start-up deck of the bias bench:

1. An RC filter at each buffer output with a bypass during start-up: the bias jitter fell to about 450 fs, but the output capacitors had to be charged through the bypass, and start-up at slow went past 100 ns.
2. A filter on the bandgap's bias line nb: the bias sources were quieter but the start-up of the bandgap itself slowed by about 20 ns, because nb sets the start-up current.
3. A filter on vt only, into the error amplifiers (vtf), with its capacitor held on vbias_lo during start-up and joined to vtf by a timer: the scratch estimate fell from 1056 fs to about 500 fs at tt, with start-up at 98.5 ns at tt and 99.0 ns at slow. This one is kept.

## Fix

xrv (0.65 Mohm of rhigh) and xcv (0.49 pF) put a pole at about 0.5 MHz, a tenth of the loop bandwidth. A 1.1 pF timer from the Vgs/R mirror closes the bypass about 200 ns after supply or pd, after every output has settled. The boost amplifiers still take the fast vt, so the start-up path is unchanged.

## Filtered pins

The 0.5 MHz filter on vt left the buffers' own noise, their sink current and the high buffer's string unfiltered, and the bias term read 913 fs at slow in the clean-clone run of commit 9491ae2. In the rebuilt cell every path to the gates passes a 2.4 Mohm rhigh into 10 pF, a corner near 6.5 kHz, and the buffers regulate to vt itself. The model bench at slow (extracted core, schematic bias cell, before the buffers' nulling resistors) read the bias term as 10 fs, and the whole jitter as 0.730 ps.
