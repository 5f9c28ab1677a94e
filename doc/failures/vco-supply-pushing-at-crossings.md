# Supply pushing over 50 MHz/V at the slow crossings

## What failed

The `vco` bench reads supply_pushing as |df/dvdda| at the lock point, with vdda moved 60 mV each way on the core, the coil and the bias cell, and the row allows 50 MHz/V. Every figure here comes from the extracted core (capacitance only, fingers merged) with the schematic of every other block.

| corner or crossing | supply_pushing |
|---|---|
| tt | 32.1 MHz/V |
| slow | 46.8 MHz/V |
| fast | 19.3 MHz/V |
| ss_cold | 89.6 MHz/V |
| ss_bcs | 75.3 MHz/V |
| ff_hot | 14.5 MHz/V |
| ff_wcs | 3.5 MHz/V |

The frequency falls as vdda rises. A new run of the `vco` bench at ss_cold on the present design gave 89.6 MHz/V again (band 2 at 0.624 V, 6.4103 GHz at 1.08 V and 6.3995 GHz at 1.20 V). Most of that comes from the low half of the step, since 1.08 to 1.14 V moves the tank 8.1 MHz and 1.14 to 1.20 V only 2.6 MHz.

## Cause

The pushing was split at ss_cold in scratch copies of the bench's two pushing decks. An ammeter on the core's ibias and probes on both varactor biases gave the bias cell's outputs at its DC operating point (the first point of each transient) at three supplies.

| vdda | ibias into the core | vbias_hi | vbias_lo |
|---|---|---|---|
| 1.08 V | 102.62 uA | 1.03607 V | 0.66489 V |
| 1.14 V | 107.04 uA | 1.03868 V | 0.66450 V |
| 1.20 V | 108.25 uA | 1.03832 V | 0.66415 V |

In further copies the core's three bias inputs were driven by sources at their 1.14 V values, while the bias cell, still on its own supply, fed only the divider and driver. Each input was then moved alone to its values at 1.08 and 1.20 V, and the cell's supply was moved alone for the divider and driver currents.

| what moves with vdda | pushing at ss_cold |
|---|---|
| vdda on the core and coil, biases held | 22.4 MHz/V |
| vbias_hi alone | 8.9 MHz/V |
| vbias_lo alone | 0.7 MHz/V, frequency rising |
| ibias alone | 49.8 MHz/V |
| divider and driver currents alone | 6.6 MHz/V |
| sum of the five | 87.0 MHz/V |
| everything, the bench's decks with the ammeter | 89.1 MHz/V |

The core's current from the bias cell carries more than half of the pushing. It falls by 4.4 uA from 1.14 to 1.08 V, but rises by only 1.2 uA from 1.14 to 1.20 V. An operating-point sweep of the cell alone, each current output into a diode of its receiver's size, shows why. The output mirror's reference xn3 (40 uA) has its drain on c2, one Vsg of the diode xpd below vdda, and its source on x3, near 0.4 V. At ss_cold that leaves xn3 with 39, 80 and 136 mV of Vds at 1.08, 1.14 and 1.20 V, so it is in triode at the low end and the 40 uA reference sags with the supply. At ss_bcs the same node has 88 mV at 1.08 V and ibias moves 4.7 uA over the step. At slow it has 147 mV and ibias moves only 1.4 uA, which is why slow is hurt less. The divider and driver currents come from the same mirror and carry the 6.6 MHz/V share.

At this lock point the tank moves about -1.1 MHz per uA of ibias (the note "Fixed-band drift from the bias cell's current" gives about -2 MHz per uA at fast). The core's own share (22.4 MHz/V with every bias held) does not come from its current, which moves by about 1 % over the step. The swing rises from 0.965 to 0.995 V, and the frequency falls with it. vbias_hi is 2.6 mV lower at 1.08 V, which gives 8.9 MHz/V. In the cell of attempt 1 its feedback node sh sat 1.6 mV below vtf at 1.08 V and 0.6 mV above it at 1.14 V, so most of that sag is the buffer's own regulation error at the low supply.

## Attempt 1: a wider output mirror

Every PMOS on c2 was doubled in width at the same length (xpd 32u, xo1 to xo3 80u, xpt 4u, xtmp 2u), so that the diode runs at half the current density and c2 sits higher. Every current stays at its ratio. The operating point of the cell gave c2 about 65 mV higher, xn3 85 mV of Vds at ss_cold and 1.08 V, and ibias moving 1.9, 1.8 and 1.2 uA over the step at ss_cold, ss_bcs and slow. The nominal ibias rose by 1.5 % at ss_cold and slow, because xn3 was already partly in triode at 1.14 V.

Each attempt was measured in scratch copies of the bench's two pushing decks at each corner, with only the bias cell changed. The ss_cold decks are those of the run above. The ss_bcs and slow decks were taken from earlier `vco` runs whose cell netlists are equal to this design's, and with the present cell they gave 75.3 and 46.7 MHz/V again.

| | ss_cold | ss_bcs | slow |
|---|---|---|---|
| present design | 89.6 MHz/V | 75.3 MHz/V | 46.7 MHz/V |
| attempt 1 | 50.3 MHz/V | 41.9 MHz/V | 43.1 MHz/V |

The `bias` bench at slow read a start-up of 99.74 ns against 98.95 ns before. The row was missed by 0.3 MHz/V at ss_cold. Not kept.

## Attempt 2: cascoded outputs

Most of the remaining slope was taken to be the channel-length modulation of the outputs, whose Vsd follows vdda. On top of attempt 1, each output got a PMOS cascode (80u/0.5u). Their gate vcas sat one Vsg of a 1u/2u diode below vdda, sunk by a 5 uA copy of nt. This leaves the outputs 0.24 V or more and the cascodes 0.1 V of Vsd at ss and 1.08 V. ibias then moved 1.0, 1.35 and 0.66 uA over the step at ss_cold, ss_bcs and slow. The nominal ibias fell to 104.3 uA at ss_cold (107.0 before) and to 86.7 uA at slow (87.1 before).

| | ss_cold | ss_bcs | slow |
|---|---|---|---|
| attempt 2 | 39.4 MHz/V | 36.1 MHz/V | 36.7 MHz/V |

The `bias` bench at slow read a start-up of 110.8 ns, against 100, with the three current outputs last, because 5 uA was too little to settle the cascodes' gates. Not kept.

## Attempt 3: cascode gate with its own sink

Attempt 2 was changed so that vcas settles sooner. The diode became 4u/2u (ng=4) at 20 uA, sunk by an NMOS mirror (xpc 4u/1u on c2, diode xcn 2u/1u ng=2, sink xcs 8u/1u ng=8) that has a power-down clamp of its own (xcg10). Two steps were tried on the way and were not measured by the pushing decks. A 20 uA sink mirrored from nt gave a start-up of 101.4 ns at slow, with vbias_hi last, because the extra gate on nt slowed the buffers. A resistor sink from vcas to vss settled early, but vcas then followed only about half of the supply step, so xo1 came near triode at 1.08 V. The cell's operating point gave ibias moving 1.84 uA at ss_cold, no better than attempt 1, and it was dropped. With the sink of attempt 3 the cell's DC figures are those of attempt 2 (ibias moving 1.0, 1.34 and 0.66 uA over the step at ss_cold, ss_bcs and slow).

| | ss_cold | ss_bcs | slow |
|---|---|---|---|
| attempt 3, scratch pushing decks | 38.9 MHz/V | 36.0 MHz/V | 36.0 MHz/V |
| attempt 3, `vco` bench | 39.0 MHz/V | 36.7 MHz/V | 36.3 MHz/V |

The `vco` bench at slow on attempt 3, against the figures in Results:

| row at slow | present design | attempt 3 |
|---|---|---|
| tuning_low | 5.958 GHz | 5.958 GHz |
| tuning_high | 7.174 GHz | 7.174 GHz |
| band_overlap | 66.09 % | 66.11 % |
| vco_loop_gain | 2.251 | 2.247 |
| vco_amplitude | 0.791 V | 0.789 V |
| vco_reach_below | 181.8 MHz | 182.0 MHz |
| vco_reach_above | 136.6 MHz, missed | 136.6 MHz, missed |
| fixed_band_drift | 17.0 MHz | 19.4 MHz |
| supply_pushing | 46.75 MHz/V | 36.3 MHz/V |
| varactor_delay | 2.109 ns | 2.044 ns |
| fixed_band_drift_margin | 95.3 MHz | 95.9 MHz |

The lock point stays in band 2 (0.646 V against 0.647 V) with a gain of 656 MHz/V, and the core draws 5.82 to 5.88 mW (5.83 to 5.89 mW before). The drift rises by 2.4 MHz. Its held points read 2 to 4 MHz higher at -40 C than before, where the cell now gives the core 104.3 uA instead of 107.0 uA, while at 125 C it gives 86.7 uA instead of 87.1 uA.

The `vco` bench at ss_cold on attempt 3 met every row that it met before. Its loop gain was 2.715 (2.745 before), the amplitude 0.792 V (0.804 V), the drift 19.3 MHz (17.1 MHz), and the reach above band 0 137.6 MHz (136.3 MHz, still missed). At ss_bcs it read a loop gain of 2.783 (2.772 before), an amplitude of 1.050 V (1.044 V), a drift of 24.4 MHz (26.6 MHz), a drift margin of 128.5 MHz (131.5 MHz), and a reach above bands 0 and 1 of 132.4 and 136.3 MHz (132.7 and 136.6 MHz, both still missed). Band 0 still starts at 6.269 GHz there.

The `bias` bench on attempt 3:

| row | slow, present | slow, attempt 3 | ss_cold, present | ss_cold, attempt 3 | ss_bcs, present | ss_bcs, attempt 3 |
|---|---|---|---|---|---|---|
| pump_reference_times_r | 0.2400 V | 0.2400 V | 0.2402 V | 0.2402 V | 0.2382 V | 0.2382 V |
| bias_startup | 98.95 ns | 100.52 ns | 107.11 ns | 107.65 ns | 100.09 ns | 90.63 ns |
| bias_power_down | 0.455 uA | 0.511 uA | 0.0002 uA | 0.0002 uA | 0.458 uA | 0.515 uA |

The present design's figures at slow are those in Results, and those at the crossings come from `bias` runs of the present cell made beside the attempt's. At slow, vbias_hi is last at 100.5 ns after the supply ramp (98.9 ns before), while the current outputs settle at 77.1 ns (57.7 ns before). The cell draws 0.916 mW at slow against 0.891 mW. Attempt 3 meets supply_pushing at both crossings and at slow, but it loses bias_startup at slow by 0.5 ns, so it was not kept.

## Status

Not fixed. The pushing at the slow crossings comes mostly from the bias cell's output mirror, whose 40 uA reference runs out of Vds at ss and 1.08 V. A wider mirror with cascoded outputs (attempt 3) brings the row to 39.0 MHz/V at ss_cold, 36.7 MHz/V at ss_bcs and 36.3 MHz/V at slow with every other `vco` row at slow met or missed as before, but it costs 1.6 ns of the bias cell's start-up at slow, which had 1.05 ns of margin. Any such change needs that time back from vbias_hi's buffer first. The extra room under the row was not combined with the second attempt of "Oscillator band reach short of 140 MHz at the crossings", which raised the pushing at slow from 46.8 to 53.1 MHz/V.

These were not run on attempt 3: the `vco` and `bias` benches at tt, fast, ff_hot and ff_wcs, the `divider`, `driver`, `pfdcp`, `model` and `loop` benches, mismatch samples, and the noise that the cascodes and the wider mirror add to the core's current. Three attempts are recorded on this row.

A fourth run combined attempt 3 with the second attempt of "Oscillator band reach short of 140 MHz at the crossings" (vt raised, the rf string shortened). The `vco` bench read supply_pushing of 41.5 MHz/V at slow, 46.7 MHz/V at ss_cold and 37.8 MHz/V at ss_bcs, and the start-up at slow fell to 97.15 ns, but the `bias` bench at tt read 100.09 ns against 100. It was not kept. That note's section "Fourth attempt" gives its figures.
