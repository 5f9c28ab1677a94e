# Lowest band starts above 6.24 GHz at ss_bcs

## What failed

The `vco` bench at the crossing ss_bcs (ss devices, 1.14 V, 125 °C, bcs passives) reads band 0 at 6.2699 GHz at the low end of the control range (0.3 V), against the 6.24 GHz that the tuning range asks for at every corner. The bench was run once more for this note (`signoff sim -j 1 scripts/crossings.toml vco --corner ss_bcs`, commit 9105c96, extracted core) and gave the figures of "Block benches at the crossings" (Results) again. Its other figures are f_high_ghz 7.3375 GHz, overlap_pct 69.62 %, reach below 176.9 MHz and reach above 132.7 MHz in band 0 (bands 0 and 1 under 140 MHz above), and supply pushing 75.3 MHz/V. At tt, slow and fast the low end is 6.061, 5.958 and 6.163 GHz, so the range is met there.

## Cause

ss_bcs differs from the slow corner in its passives alone. Band 0 at 0.3 V reads 5.958 GHz with wcs passives and 6.270 GHz with bcs passives. The kit's MIM capacitance is 1.65 fF/um² at wcs and 1.35 fF/um² at bcs, and the bank units, the fixed capacitor and the varactor couplers are all MIM. Band 0 has the whole bank in, so its low end is the bank, the fixed capacitance and both varactor segments at full capacitance. Every MIM part of that is 10 % under typical at bcs and 10 % over it at wcs.

## How the attempts were measured

The attempts were run on scratch copies of the band 0 point decks of that run (outside the project, run by hand with the run's .spiceinit), with the corner header rewritten for slow, fast and ff_hot and the core's subcircuit edited. Every figure is from the extracted core with merged fingers, in which the attempts change the two low varactor instances by hand and nothing was extracted again. Unchanged, the scratch decks give the bench's figures again:

| deck | figure | scratch deck | bench |
|---|---|---|---|
| band 0 at 0.3 V, ss_bcs | frequency | 6.26987 GHz | 6.26987 GHz |
| band 0 at 0.3, 0.57 and 0.84 V, slow | frequency | 5.95759, 6.13943, 6.27599 GHz | 5.958, 6.139, 6.276 GHz (CI run of ba85542) |
| band 7 at 0.96 V, fast | frequency | 7.3214 GHz | 7.321 GHz (same run) |
| band 7 at 0.84 V, ff_hot | frequency | 7.2653 GHz | 7.265 GHz (crossing table) |
| capacitance probe, ss_bcs | vctrl at 0.3 and 0.84 V | 980.5, 361.0 fF | 980.5, 361.0 fF |

One scratch deck (50 um, band 0 at 0.57 V, ss_bcs) stopped on "Timestep too small" at the bias cell's xqs0 10 ps in, and ran with a first step of 0.1 ps instead of 2 ps. The unchanged deck at that point reads 6.44683 GHz with the 0.1 ps step and 6.44679 GHz in the bench.

The whole bench was run on the two wider attempts by starting the bench's own script by hand with the scratch netlist and the corner's header, with one ngspice job. signoff stops a bench whose extracted netlist has devices of other sizes than the schematic (a first try at slow with the 60 um netlist stopped there), so it was not used for these runs, and none of them is a sign-off.

## Attempts

Every attempt widens the low varactor segment (Xvaractor_low_p and Xvaractor_low_n, gates on vbias_lo) in the scratch netlist, with its couplers and gate feeds unchanged. That segment is at full capacitance at the low end of the control range and mostly depleted at the middle tap, so extra width lowers the low end more than the rest of the band. With 60 um, band 0 at ss_bcs falls 65.6 MHz at 0.3 V, 45.5 MHz at the middle tap and 39.3 MHz at 0.84 V. Because the tank swing smears the segment's C-V past the middle tap, the reach above grows as well. A fixed MIM capacitor or a larger bank MSB lowers every point of band 0 by about the same share, which shortens both reaches, so neither was tried.

Band 0 at ss_bcs, seven control points:

| low segment | at 0.3 V | middle tap | at 0.84 V | reach below | reach above | peak slope | slope error | overlap, bands 0 and 1 | vctrl at 0.3 and 0.84 V |
|---|---|---|---|---|---|---|---|---|---|
| 40 um, 4 fingers of 10 um (design) | 6.2699 GHz | 6.4468 GHz | 6.5795 GHz | 176.9 MHz | 132.7 MHz | 698 MHz/V | 18.3 % | 74.2 % | 980.5, 361.0 fF |
| 50 um, 5 of 10 um | 6.2352 GHz | 6.4229 GHz | 6.5590 GHz | 187.7 MHz | 136.0 MHz | 740 MHz/V | 20.1 % | 75.6 % | 1020.8, 379.5 fF |
| 60 um, 6 of 10 um | 6.2043 GHz | 6.4013 GHz | 6.5401 GHz | 197.0 MHz | 138.8 MHz | 776 MHz/V | 21.2 % | 76.9 % | 1061.1, 397.9 fF |
| 70 um, 5 of 14 um | 6.1756 GHz | 6.3787 GHz | 6.5203 GHz | 203.1 MHz | 141.6 MHz | 800 MHz/V | 21.9 % | 77.7 % | 1117.2, 417.7 fF |

Band 0 at slow (three control points) and the top of band 7 at fast and ff_hot:

| low segment | band 0 at 0.3, 0.57 and 0.84 V, slow | reach below | reach above | band 7 at 0.96 V, fast | band 7 at 0.84 V, ff_hot | vctrl at 0.3 and 0.84 V, slow |
|---|---|---|---|---|---|---|
| 40 um (design) | 5.9576, 6.1394, 6.2760 GHz | 181.8 MHz | 136.6 MHz | 7.3214 GHz | 7.2653 GHz | 987.7, 361.8 fF |
| 50 um | 5.9254, 6.1193, 6.2577 GHz | 193.9 MHz | 138.4 MHz | 7.2937 GHz | 7.2370 GHz | 1029.4, 380.2 fF |
| 60 um | 5.8961, 6.1006, 6.2408 GHz | 204.5 MHz | 140.2 MHz | 7.2686 GHz | 7.2114 GHz | 1071.1, 398.6 fF |
| 70 um | 5.8673, 6.0812, 6.2236 GHz | 213.9 MHz | 142.5 MHz | 7.2414 GHz | 7.1834 GHz | 1128.4, 418.5 fF |

### First attempt, 50 um

The low end at ss_bcs comes to 6.2352 GHz, 4.8 MHz inside the limit. The reach above grows by 3.3 MHz at ss_bcs and 1.8 MHz at slow, and band 7 keeps at least 7.237 GHz. The whole bench was not run on it. Not kept.

### Second attempt, 60 um

The low end at ss_bcs comes to 6.2043 GHz, 36 MHz inside the limit. The whole bench at slow (table below) loses no row, and band 0's reach above comes to 140.2 MHz, which meets the pending vco_reach_above by 0.2 MHz. At ss_bcs band 0 still reaches only 138.8 MHz above. Not kept.

### Third attempt, 70 um in five 14 um fingers

The finger count and length were chosen so that the segment fits the drawn core (see below). The low end at ss_bcs comes to 6.1756 GHz, 64 MHz inside the limit, and band 7's top is 7.241 GHz at fast and 7.183 GHz at ff_hot. The whole bench at slow meets every row, and at ss_bcs every band reaches at least 141.6 MHz above its middle tap. At ss_bcs supply pushing rises from 75.3 to 102.7 MHz/V, so that crossing's miss on that row grows. Not kept.

Whole `vco` bench, bench script run by hand on the scratch netlist (the design's slow column is the clean-clone CI run of commit ba85542, as given in the Results document and the notes "Oscillator band reach short of 140 MHz at the crossings" and "Tuning slope error over 8 %"):

| row or figure | limit | design, slow | 60 um, slow | 70 um, slow | design, ss_bcs | 70 um, ss_bcs |
|---|---|---|---|---|---|---|
| f_low_ghz | at most 6.24 GHz | 5.958 | 5.896 | 5.867 | 6.270 | 6.176 |
| f_high_ghz | at least 6.56 GHz | 7.174 | 7.124 | 7.098 | 7.338 | 7.258 |
| overlap_pct | at least 20 % | 66.09 | 69.84 | 71.20 | 69.62 | 73.89 |
| vco_loop_gain | at least 2 | 2.251 | 2.211 | 2.203 | 2.772 | 2.708 |
| vco_amplitude | at least 0.4 V | 0.791 | 0.758 | 0.741 | 1.044 | 0.988 |
| vco_reach_below | at least 140 MHz | 181.8 | 204.5 | 213.9 | 176.9 | 203.1 |
| vco_reach_above | at least 140 MHz | 136.6 | 140.2 | 142.5 | 132.7 | 141.6 |
| fixed_band_drift | at most 50 MHz | 17.0 | 18.2 | 19.1 | 26.6 | 28.5 |
| supply_pushing | at most 50 MHz/V | 46.75 | 35.8 | 40.5 | 75.3 | 102.7 |
| varactor_delay | at most 5 ns | 2.109 | 1.968 | 1.975 | 1.437 | 1.356 |
| fixed_band_drift_margin | at least 0 MHz | 95.3 | 56.6 | 37.6 | 131.5 | 120.3 |
| lock band, Kvco there (MHz/V) | | 2, 656 | 3, 893 | 3, 736 | 0, 665 | 0, 639 |
| highest Kvco, band 7 (MHz/V) | | 1020 | 1131 | 1170 | 899 | 1024 |
| slope error over the bands (%) | | 20.7 to 23.4 | 23.0 to 25.8 | 24.3 to 26.7 | 17.9 to 18.3 | 21.0 to 21.9 |
| vctrl at 0.3 and 0.84 V (fF) | | 987.7, 361.8 (scratch probe) | 1071, 399 | 1128, 418 | 980.5, 361.0 | 1117.2, 417.7 |

The wider segment costs the pending rows on vctrl capacitance and slope (see "Capacitance on vctrl over 0.3 pF" and "Tuning slope error over 8 %"). At 70 um vctrl carries 140 fF more at the low end. The drift margin at slow falls from 95.3 to 56.6 and 37.6 MHz, and how that splits between the lower bands and the steeper low segment was not measured. At slow the lock band changes from 2 to 3, and the Kvco there from 656 MHz/V to 893 MHz/V at 60 um and 736 MHz/V at 70 um. The model bench was not run, so the loop's bandwidth and phase margin after trim with these gains are not measured. The bench was not run at tt, fast, ss_cold, ff_hot or ff_wcs with any attempt, so their supply pushing and reach are not known.

## What the drawn core would need

The third attempt fits the present cell. In the layout script the low entry of the varactor list goes from four 10 um fingers to five 14 um fingers at the same origin, which is the high segment's finger count. Its x extent and its gate feed's column are then the high segment's. The device grows 4 um upward, so the top of its gate riser moves from y = 88.35 um to 92.35 um and the low gate feed moves up with it. The high segment's tap row starts at y = 96.7 um, and between the two only the vctrl riser and its shield (at x = -15.6 um), the high gate feed's Metal4 riser (at x = -9.8 um) and the tank spine's TopMetal2 are drawn. The low gate riser's Metal1 to Metal5 stack stays 1.8 um from that Metal4 riser. The active of each low varactor grows from about 3.2 × 10 um to 4.0 × 14 um (gate area from 14 to 24.5 um²), and the cell stays 110.8 × 153.1 um. The schematic's Xvaractor_low_p and Xvaractor_low_n become w=70u ng=5. The layout was not changed, so DRC, LVS and extraction were not run, and the wiring capacitance of the longer gate riser and feed is not in the figures above. The 60 um attempt would be drawn as five 12 um fingers, which was not simulated (it ran as six 10 um fingers).

## Status

Open. The design still misses the tuning range's low end at ss_bcs (6.270 GHz). A low varactor segment of 60 or 70 um meets it in scratch runs on the extracted core, and at 70 um it also meets vco_reach_above at slow and ss_bcs, at the cost of supply pushing at ss_bcs, vctrl capacitance, slope error and drift margin. None of the attempts is in the design.
