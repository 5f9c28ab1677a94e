# Oscillator band reach short of 140 MHz at the crossings

## What failed

The `vco` bench at the four crossings (`make crossings`, schematic) misses the reach rows in the lowest bands, as it already does at tt and slow. Every other oscillator row is met there.

| crossing | reach below, bands 0 and 1 | reach above, bands 0 and 1 |
|---|---|---|
| ss_cold | 132.8, 139.6 MHz | 131.1, 136.8 MHz |
| ff_hot | 131.5, 136.8 MHz | 136.3 MHz, met in band 1 |
| ss_bcs | 130.2, 135.9 MHz | met (144.5 MHz and up) |
| ff_wcs | 136.5 MHz, met in band 1 | met (153.7 MHz and up) |

The limit is 140 MHz each way. Bands 2 to 7 reach at least 141.96 MHz at every crossing.

## Cause

The lowest bands have the whole switched bank on, so the varactors are the smallest share of the tank capacitance and their reach is the shortest. The varactor gates also cannot be biased above vdda, so the C-V is not centred on the middle tap (see "Tuning slope error over 8 %"), which takes reach from one side. Below the middle tap the crossings read no worse than the slow corner, where band 0 reaches 122 MHz. Above it ss_cold reads 131.1 MHz, against 135 MHz at slow.

## Status

Listed, not fixed. The shortfall is already pending under vco_reach_below and vco_reach_above. The tuning range and band overlap hold at every crossing, so the loop still has a band for 6.4 GHz with reach to spare on both sides.

## With the bandgap-fed varactor biases

The varactors were re-centred when their gates moved to the bias cell's buffers. On the extracted core every band now reaches at least 166 MHz below its middle tap at all four crossings. Above it the lowest band reaches 136.3 MHz at ss_cold and 132.7 MHz at ss_bcs, and at least 175 MHz at ff_hot and ff_wcs (vco bench at the crossings, commit d45f836). At the sign-off corners only slow misses, with 136.5 MHz above the middle tap, and that row stays pending as vco_reach_above.

## Attempt on vco_reach_above: the low segment's bias

Band 0 at slow, from three points of the `vco` bench's slow folder in the clean-clone .ci/run of commit ba85542 (vctrl 0.30, 0.57 and 0.84 V, the middle point being the one that the reach is read from), with the bias cell's outputs held by sources at its operating point and vbias_lo or vbias_hi moved from it (scratch decks outside the project, run by hand). With no shift the sources read 137.9 MHz above and 181.7 MHz below, against 136.6 and 181.8 MHz with the whole cell.

| shift of vbias_lo | shift of vbias_hi | reach below (MHz) | reach above (MHz) |
|---|---|---|---|
| 0 | 0 | 181.7 | 137.9 |
| +30 mV | 0 | 186.5 | 142.4 |
| +45 mV | 0 | 188.6 | 144.8 |
| +60 mV | 0 | 190.6 | 147.5 |
| 0 | −30 mV | 191.2 | 133.7 |
| +30 mV | +30 mV | 176.1 | 146.0 |

Raising the low segment's bias alone adds about 1.6 MHz of reach above for every 10 mV, and reach below grows too, since the middle-tap frequency falls. Raising both biases together does more above, but takes vbias_hi toward the supply, where at ss_cold it already has about 50 mV of headroom at the low end of the pushing row. The cell sets vbias_lo = vt and vbias_hi = vt + 0.37 V, so moving vbias_lo alone means raising vt and shortening the rf string by the same voltage, with vt's temperature slope kept. This is the first recorded attempt on this row.

## Second attempt: vt raised, the rf string shortened

In a scratch copy of the cell (not committed), the ru string to vss took an eighth unit, which scales vt by 1.086 with its temperature slope, and the rf string lost three of its 17 units. The bias bench at slow then read vbias_lo 0.6415 V (51.6 mV higher) and vbias_hi 0.9496 V (10.7 mV lower), with start-up in 95.3 ns. The `vco` bench at slow on that copy (`make bench BENCH=vco CORNER=slow`, extracted core, commit ab2d2a1 with the copy's bias cell) read:

| row | present cell (CI run of ba85542) | scratch cell |
|---|---|---|
| vco_reach_above, lowest band | 136.6 MHz | 143.1 MHz |
| vco_reach_below, lowest band | 181.8 MHz | 193.1 MHz |
| supply_pushing | 46.8 MHz/V | 53.1 MHz/V |
| Kvco at the lock point (band 2) | 656 MHz/V | 700 MHz/V |
| fixed_band_drift | 17.0 MHz | 17.6 MHz |

The reach row is met, but supply_pushing, met today, then misses its 50 MHz/V. The higher vt carries more of the supply (vbias_lo moves 9.3 mV/V against 6.3), and the lock point sits nearer the low segment's steep part, where the oscillator gain is higher. The change was not kept.

## Third attempt: an offset on the low buffer

To raise vbias_lo without moving vt, a second scratch copy of the cell (not committed) gave the low buffer an offset as the high buffer has: its error and boost amplifiers read a node sl, two rf units below vbias_lo, from which a copy of the high buffer's cascoded sink draws its current, and the filter capacitor's start-up hold and the rfb string moved from vbias_lo to sl. The first try never settled vbias_lo within 300 ns, because the filter capacitor, held at vbias_lo during the start-up timer, joined the error amplifier 44 mV high; with the hold on sl the bias bench at slow (`make bench BENCH=bias CORNER=slow`) read:

| figure at slow | present cell | offset on the low buffer |
|---|---|---|
| vbias_lo | 0.5899 V | 0.6187 V |
| vbias_hi | 0.9603 V | 0.9729 V |
| vbias_lo's supply sensitivity | 6.3 mV/V | 11.2 mV/V |
| bias_startup | 99.0 ns | 159.6 ns, against 100 |

The offset came out at 29 mV instead of 44, vbias_hi rose with it, the low bias followed the supply almost twice as much, and the start-up missed its row, so the `vco` bench was not run on it and the change was not kept. Three attempts are recorded on this row. Of them, only the second brought the reach over 140 MHz with the whole cell, at the cost of the supply pushing row.

## Fourth attempt: the second attempt on the cascoded output mirror

The supply pushing that stopped the second attempt comes mostly from the bias cell's current outputs, not from vt (see "Supply pushing over 50 MHz/V at the slow crossings"). A scratch copy of the cell (not committed) therefore took both changes together: the cascoded output mirror of that note's third attempt, and this note's second attempt (an eighth ru unit and three rf units fewer). It was run through the `bias` bench at tt, slow and fast and the `vco` bench at slow, ss_cold and ss_bcs, with the extracted core, at commit 9105c96 with the copy's bias cell.

| row | present cell | fourth attempt |
|---|---|---|
| vco_reach_above at slow | 136.6 MHz | 143.2 MHz |
| vco_reach_above at ss_cold, ss_bcs | 136.3, 132.7 MHz | 145.4, 139.8 MHz |
| supply_pushing at slow | 46.8 MHz/V | 41.5 MHz/V |
| supply_pushing at ss_cold, ss_bcs | 89.6, 75.3 MHz/V | 46.7, 37.8 MHz/V |
| fixed_band_drift at slow | 17.0 MHz | 20.0 MHz |
| tuning_low at slow, ss_bcs | 5.958, 6.270 GHz | 5.943, 6.257 GHz |
| Kvco at the lock point at slow | 656 MHz/V | 700 MHz/V |
| bias_startup at tt, slow, fast | 98.5, 99.0, 79.8 ns | 100.09, 97.15, 79.8 ns |
| bias power at tt | 1.094 mW | 1.119 mW |

Every `vco` row at slow is met, and the two misses at the slow crossings are met except the reach above band 0 at ss_bcs, 0.2 MHz short. The start-up at tt misses its 100 ns row by 0.09 ns, because the cascoded outputs settle later and the buffers' tails follow them through nt (vbias_hi settles 100.1 ns after pd). The model, loop, noise and start-up benches and the faults were not run on it. It was not kept, because of the start-up at tt and because the rest of the sign-off could not be run on it in this session. Taking back a few nanoseconds of the buffers' start-up is the step that this attempt leaves.
