# Preset settling and a vco bench run at the crossings

## What failed

In the second pass of `make crossings` (schematic, `signoff sim -j 1 scripts/crossings.toml BENCH --corner CROSSING`), two cases had no fix:

- pfdcp at ss_cold: the preset brought vctrl and the R-C1 node within 1 % of the middle tap after 192 ns, against the project's 150 ns row. At slow the same bench reads 110 ns.
- vco at ss_bcs: the run of band 2 at -40 °C and 1.26 V, the cold point of the drift case, stopped with "Timestep too small" on node outp at 0.70 ns, as the tank started. The bench therefore printed no figure at that crossing.

## Cause

The preset gates and the ladder lose drive at slow devices and -40 °C, while the 28 pF of C1 is unchanged, so the settling time grows. It is not shown which of the two dominates. The vco stop is the trap recorded in "Start-up deck stops where the tank starts": trap integration with the bench's maximum step fails where the tank's growth is fastest. It was not seen at the three sign-off corners.

## Status

The vco run is not fixed. The preset settling is fixed by the third attempt below, a high-tap PMOS in two 8 um fingers. Before that fix the preset time stayed within the controller's 200 ns preset wait (register B). The middle tap, which the bench does not preset, is slower than the high and low taps, and it misses 150 ns at ss_cold in the present design, though it still settles within the trim's default 200 ns wait (pending `crossings`). Its PMOS gate xmidp is still one 48 um finger. For the vco run, a smaller maximum step around the tank start, as the start-up run now takes, is the fix to try first.

## Attempts on the preset settling at ss_cold

Every figure in this section is from the schematic of the loop filter and the bias cell. The oscillator core enters the preset deck only as its vctrl load, 966 fF, which the varactor deck of the same `pfdcp` run measured on the extracted core. The scratch decks and circuit copies are in the helper's working copy (/work/x-preset/scratch/preset), outside the product.

### The bench at ss_cold

At commit 9105c96, `signoff sim -j 1 scripts/crossings.toml pfdcp --corner ss_cold` stopped before its preset run. The oscillator deck kvco_1 (band 3 at 0.67 V) ended with "Timestep too small" at the bias cell's xqs0 at 1.19 ns. The figures below therefore come from the bench's own preset deck, written by the bench's preset_deck with that run's model header and cells and run by hand in ngspice. It gives the recorded 193.2 ns.

### Where the time goes

| preset | node | settling to 1 % of the tap |
|---|---|---|
| high tap, from 0.3 V | vctrl | 193.2 ns |
| high tap, from 0.3 V | R-C1 node | 188.7 ns |
| low tap, from the high tap | vctrl | 94.6 ns |
| low tap, from the high tap | R-C1 node | 77.1 ns |

The high-tap phase sets the figure. The decode is not the cause, because sel_hi and sel_hi_n are within 5 mV of the rails 2 ns after the preset inputs switch. A copy of the filter with a 0 V source between the tap gates and C1 gave the current. From 40 to 100 ns into the high-tap phase, 81 to 58 uA flow while 0.19 to 0.09 V lies across the gate, so the gate acts as 2.4 to 1.5 kohm, against 0.54 to 0.50 kohm for the ladder's droop. The gate's NMOS has 1.14 V on its gate and, by estimate, little overdrive once the R-C1 node passes about 0.55 V, so the PMOS (xhip) carries most of the current, in saturation.

Two runs split the gate from the ladder:

| run | high tap, vctrl / R-C1 node | low tap, vctrl / R-C1 node |
|---|---|---|
| present filter and ladder | 193.2 / 188.7 ns | 94.6 / 77.1 ns |
| tap gates replaced by 10 ohm ideal switches | 56.0 / 18.0 ns | 105.6 / 68.6 ns |
| taps replaced by ideal sources at 0.8436, 0.5624 and 0.2839 V | 114.4 / 111.9 ns | 20.7 / 15.7 ns |

The bench measures against the tap's own trace, so the ladder's recovery alone costs little. The gate is the cause. From a stiff tap it still takes 114 ns, and the ladder's sag (44 mV at 40 ns) comes straight off the PMOS's source-gate voltage, because its source is the tap, which brings it to 193 ns.

DC runs of single devices at ss_cold, at the bias of the 40 ns point (source and well 0.8077 V, drain 0.5961 V, gate 0 V, l = 0.13 um), show why the PMOS carries so little:

| PMOS | drain current |
|---|---|
| 96 um, one finger | 33 uA |
| 48 um, one finger (as drawn) | 66 uA |
| 48 um, 2 fingers | 407 uA |
| 48 um, 4 fingers | 1.097 mA |
| 48 um, 8 fingers | 1.105 mA |
| 24 um, one finger | 204 uA |
| 24 um, 2 fingers | 548 uA |
| 12 um, one finger | 274 uA |

The kit's PMOS model gives fingers wider than about 12 um far less current per um, down to 6 % of the fingered device at 48 um. The NMOS model does not (48 um with gate 1.14 V, source 0.3 V and drain 0.6 V: 4.68 mA in one finger and 3.64 mA in four). This also explains why "Preset slower than 150 ns with C1 at 28 pF" found the same resistance for 24 and 48 um gates. Whether silicon behaves this way was not examined, and sign-off uses the model. The PMOS of the low and middle taps (xlop, xmidp) are 48 um single fingers as well and were left as they are. A preset to the middle tap from 0.3 V, which the bench does not run, took 123.7 ns on vctrl and 105.2 ns on the R-C1 node with the present filter.

### Leakage of the gates when off

The reference for the attempts is a DC sweep with both preset inputs low, the ladder on, and vctrl forced from 0.3 V to vdd − 0.3 V in 10 mV steps. The figure is the current that the filter drives into vctrl, with the R-C1 node following through R.

| case | at 0.3 V | at mid range | at vdd − 0.3 V |
|---|---|---|---|
| ff_hot (ff, 1.14 V, 125 °C, bcs) | 13.32 nA | 8.25 nA | 3.35 nA |
| ff, 1.26 V, 125 °C, bcs (scratch header, not a crossing) | 15.29 nA | 9.15 nA | 3.06 nA |
| ss_cold | 9.6 pA | 4.2 pA | −0.3 pA |

At ff_hot and 0.3 V the PMOS gates dominate, with 4.72 nA each for xlop and xmidp and 3.27 nA for xhip. Each NMOS leaks under 0.34 nA and the hold pair 0.19 nA.

### Attempt 1: high-tap PMOS 96 um, low-tap PMOS removed

xhip was widened from 48 to 96 um in one finger, and xlop was removed so that the PMOS width on the R-C1 node, and with it the leakage, stayed the same. The low tap keeps its NMOS, which has 0.86 V of gate drive there. This was run before the single-device runs above.

In the preset deck at ss_cold, vctrl was still 3.2 % from the high tap (R-C1 node 2.9 %) at the end of the 200 ns phase, so the deck gives no figure and the row would fail. The gate carried 69 uA at 40 ns, against 81 uA in the present design. The low tap settled in 92.4 ns (vctrl) and 74.4 ns (R-C1 node). Leakage was not measured. Not kept.

### Attempt 2: high-tap PMOS in four fingers

xhip stayed at 48 um but in four fingers of 12 um (ng=4). In the preset deck at ss_cold the high tap settled in 75.0 ns (vctrl) and 62.0 ns (R-C1 node), and the low tap in 96.1 ns and 78.1 ns, so the row reads 96.1 ns. The filter leaks more, though. At ff_hot it drives 14.63 nA at 0.3 V (xhip alone 4.59 nA) and 3.58 nA at 0.84 V, above the present design at all 55 points of the sweep, and 16.10 nA at 0.3 V at 1.26 V, above it at 65 of 67 points. The off gate pair of the high tap loads the R-C1 node with 50 to 53 fF against 57 to 60 fF (1 MHz AC at ss_cold). Not kept, because it leaks more.

### Attempt 3: high-tap PMOS of 16 um in two fingers

xhip became 16 um in two fingers of 8 um (ng=2), a width chosen from attempt 2's leakage so that the new device leaks less than the old one at every vctrl.

| check | present design | attempt 3 |
|---|---|---|
| preset deck at ss_cold, high tap, vctrl / R-C1 node | 193.2 / 188.7 ns | 107.6 / 100.6 ns |
| preset deck at ss_cold, low tap, vctrl / R-C1 node | 94.6 / 77.1 ns | 95.8 / 78.3 ns |
| leakage at ff_hot, 0.3 / 0.57 / 0.84 V | 13.32 / 8.25 / 3.35 nA | 11.59 / 7.44 / 3.33 nA |
| leakage at 1.26 V and 125 °C, 0.3 / 0.96 V | 15.29 / 3.06 nA | 13.06 / 3.05 nA |
| leakage at ss_cold, 0.3 V | 9.6 pA | 7.5 pA |
| off high-tap gate pair on the R-C1 node, ss_cold | 57 to 60 fF | 33 fF |

The row reads 107.6 ns at ss_cold against 150 ns. At ff_hot and at 1.26 V and 125 °C the leakage is below the present design at every point of the sweep. At ss_cold it is above it at 4 of 55 points near the top of the range, by at most 0.5 pA. No attempt adds anything on vctrl, because the only preset devices there are the hold pair (1 and 2 um), which none of them changed. A copy of attempt 3 with the 0 V sense source stopped in its operating point at the bias cell's xq1 at ss_cold, so the current split above was not repeated for it. The plain deck ran.

With attempt 3 in the working copy's filter, the `pfdcp` bench gave the following at the other crossings (`signoff sim -j 1 scripts/crossings.toml pfdcp --corner CROSSING`). At ss_cold it stopped at kvco_1 as before and gave no figure.

| crossing | preset_settling, present | attempt 3 | other rows |
|---|---|---|---|
| ff_hot | 60.5 ns | 60.4 ns | same verdicts |
| ss_bcs | 84.9 ns | 75.0 ns | same verdicts, window_clear_at_200ps still missed |
| ff_wcs | 72.0 ns | 71.9 ns | same verdicts, window_set_at_300ps still missed |

At the slow sign-off corner (`signoff sim -j 1 signoff/fintank.toml pfdcp --corner slow`, nominal devices and 8 mismatch samples), no row was lost:

| row | slow, doc/results.md | slow, attempt 3 |
|---|---|---|
| reference_spur | −76.21 dBc | −76.21 dBc |
| static_phase_error | 6.554 ps | 6.555 ps |
| static_phase_error_mismatch | 17.72 ps | 17.72 ps |
| pump_mismatch | 1.012 % | 1.012 % |
| pfd_reset_pulse_slow | 380 ps | 380 ps |
| window_clear_in_lock | 0 | 0 |
| window_clear_at_200ps | 0 | 0 |
| window_set_at_300ps | 1 | 1 |
| preset_settling | 110.3 ns | 98.5 ns |

Attempt 3 was taken into the filter's schematic afterwards, unchanged, so the preset row at ss_cold now reads 107.6 ns from the scratch preset deck. The `pfdcp` bench itself gives no figure at ss_cold, because its kvco_1 run stops on "Timestep too small" at the bias cell's sense HBT (xbias.xqs0) at 1.19 ns, with or without the change. Not run: the `pfdcp` bench at tt and fast, the leakage at ss_bcs and ff_wcs, and any change to xlop and xmidp, whose single 48 um fingers have the same model behaviour.
