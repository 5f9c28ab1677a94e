# Phase window from kit cells spreads with the corner

## What failed

A window delay built from kit cells alone cannot hold the window between 200 and 300 ps at every corner. In scratch decks of the window flip-flops, a dlygate4sd3_1 delayed an edge by 361 ps at tt, 518 ps at slow and 263 ps at fast, so any kit-cell chain of about 250 ps at tt gives about 360 ps at slow and 180 ps at fast. The `pfdcp` bench would then read window_fail_300ps = 0 at slow and window_fail_200ps = 1 at fast.

## Cause

Slow and fast move every transistor delay together by about 2 to 1. An rppd-cmim delay alone moves less (R and C each within 10 %, about 1.54 to 1 between slow and fast), which is still too much for a 200 to 300 ps window.

## Fix

The window clock runs through an rppd-cmim delay (10 kohm, 31 fF), and the sampled clock through two delay cells (dlygate4sd2_1 and dlygate4sd1_1). The window is the difference. Because the RC part spreads less than the cell part, the two spreads cancel at the sign-off corners. In a sweep of the window flip-flops the window edges fell between 220 and 260 ps at tt, slow and fast.

## Remaining risk

The cancellation needs passives and transistors to move together, as they do at the three sign-off corners. At the crossings they do not. In scratch sweeps with ss transistors and bcs passives (125 C, 1.14 V) every offset from +100 to +400 ps and from -400 to -100 ps raised window_fail, so a locked loop would never see the flag clear. With ff transistors and wcs passives (-40 C, 1.26 V) the window was about 390 ps. Slow-and-cold and fast-hot-at-low-supply crossings kept the window at 230 to 250 ps. A window that holds at every crossing needs a delay referred to the reference period (for example a delay line locked to ref), which was not attempted. This crossing case is listed, not fixed.

## Attempts at the crossings

The attempts below were run in a working copy of the project. Attempt 2 holds the window at all seven corners, and it was then taken into the PFD's schematic unchanged. The window therefore no longer rests on an rppd-cmim delay, and the two sections above describe the earlier design.

### Scratch deck of the window

The scratch deck is the `pfdcp` bench's phase window deck (the whole PFD, the kit buffers on ref and fb, the wire loads and the pump gate loads) with a longer program of fb offsets. After two cycles at zero offset, fb lags ref by 60 to 440 ps in 10 ps steps, one cycle per step, then leads by the same steps, and then runs the bench's four cases (200 and 300 ps either way, two cycles each, moved by the offset that the pins show at zero). The lag edge is read from the lag flip-flop's output (fb_seen) and the lead edge from the lead flip-flop's output (ref_seen), sampled on the next ref edge, with each offset taken at the PFD's pins. An edge is given as the last offset that kept the flip-flop's output high and the first that lost it. One corner takes about 40 s of CPU. The model header of each corner was written in the same form as the one signoff writes, with the same process, passives, supply and temperature.

On the present circuit the deck gives the bench's verdicts at every corner: window_fail_200ps = 1 at ss_bcs, window_fail_300ps = 0 at ff_wcs, and both rows met at tt, slow, fast, ss_cold and ff_hot, as in the crossings table of the crossings guide and in the results table.

| Corner | Lag edge (ps) | Lead edge (ps) | ref to ref_late (ps) | fb to fb_data (ps) |
|---|---|---|---|---|
| tt | 239 to 249 | 251 to 261 | 592 | 288 |
| slow | 232 to 242 | 238 to 248 | 732 | 403 |
| fast | 225 to 235 | 234 to 244 | 485 | 214 |
| ss_bcs | 93 to 103 | 99 to 109 | 584 | 403 |
| ff_wcs | 356 to 367 | 363 to 374 | 628 | 214 |
| ss_cold | 221 to 231 | 239 to 249 | 684 | 376 |
| ff_hot | 207 to 217 | 223 to 233 | 549 | 280 |

All figures in this section are from the PFD schematic. Most of the clock path is the RC edge itself, because the long squarer switches when ref_w2 has fallen to 0.43 V at tt (0.38 V at ss_bcs, 0.48 V at ff_wcs).

### Why an rppd-cmim product cannot hold the window

The kit's passive corners move the rppd sheet resistance and the cmim capacitance in the same direction (wcs is 286 ohm/sq and 1.1 times the capacitance, bcs is 234 ohm/sq and 0.9 times). An rppd-cmim product therefore spans 0.81 to 1.21 of its typical value, a ratio of 1.49, which is the ratio of 300 ps to 200 ps. Any window that contains such a product together with transistor delays spreads at least that much at the crossings, where the two move apart. An NMOS gate capacitor (sg13_lv_nmos, 2 um by 2 um, gate at 0.8 V) read 49.5 fF at tt, 46.7 fF at ss and 125 C, 48.3 fF at ss and -40 C, 52.2 fF at ff and -40 C, and 50.6 fF at ff and 125 C in small-signal runs. An rppd into a gate capacitor therefore spreads about 12 % each way, and the rppd's own temperature coefficient (170 ppm/K) adds little.

### Attempt 1: rppd into an NMOS gate capacitor, no data chain

Both window clocks were changed to a sg13g2_inv_2 driving a 5 kohm rppd (w = 0.5 um, l = 9.62 um) into an NMOS gate capacitor (w = 2 um, l = 1.25 um, source, drain and bulk on vss), with the squarer unchanged. The two delay-cell chains were taken out, so that each window flip-flop samples fb or ref directly. The squarer switches later at ss, which cancels most of the flip-flop's longer setup time there, so no transistor chain is needed on the data side.

| Corner | Lag edge (ps) | Lead edge (ps) | window_fail_200ps | window_fail_300ps |
|---|---|---|---|---|
| tt | 269 to 279 | 271 to 281 | 0 | 1 |
| slow | 282 to 292 | 298 to 308 | 0 | 0 |
| fast | 245 to 255 | 244 to 254 | 0 | 1 |
| ss_bcs | 242 to 252 | 258 to 268 | 0 | 1 |
| ff_wcs | 286 to 296 | 294 to 304 | 0 | 1 |
| ss_cold | 271 to 281 | 279 to 289 | 0 | 1 |
| ff_hot | 268 to 278 | 272 to 282 | 0 | 1 |

The spread across the seven corners fell from 93 to 374 ps to 242 to 308 ps, but the window sat about 27 ps high, so the lead edge at slow passed 300 ps and window_fail_300ps read 0 there (neither -300 ps cycle raised the flag). Not kept.

### Attempt 2: attempt 1 with a 4.45 kohm rppd

The rppd of each window clock was shortened to l = 8.56 um (about 4.45 kohm) to move the window down by the 27 ps that attempt 1 showed, and nothing else was changed. The window clock of each side reads as follows, and the window flip-flops take fb and ref as their data.

```
xwrefinv ref_w1 ref vddd vss sg13g2_inv_2
xwrefres ref_w1 ref_w2 vss rppd w=0.5u l=8.56u b=0
xwrefcap vss ref_w2 vss vss sg13_lv_nmos w=2u l=1.25u
xlagff fb_seen ref_late fb vddd vddd vss sg13g2_dfrbpq_1
xleadff ref_seen fb_late ref vddd vddd vss sg13g2_dfrbpq_1
```

| Corner | Lag edge (ps) | Lead edge (ps) | window_fail_200ps | window_fail_300ps |
|---|---|---|---|---|
| tt | 239 to 249 | 241 to 251 | 0 | 1 |
| slow | 262 to 272 | 268 to 278 | 0 | 1 |
| fast | 216 to 225 | 224 to 234 | 0 | 1 |
| ss_bcs | 222 to 232 | 238 to 248 | 0 | 1 |
| ff_wcs | 265 to 275 | 264 to 274 | 0 | 1 |
| ss_cold | 241 to 251 | 249 to 259 | 0 | 1 |
| ff_hot | 238 to 247 | 242 to 252 | 0 | 1 |

Every edge lies between 216 and 278 ps, so the window keeps at least 16 ps from 200 ps (the lag edge at fast) and at least 22 ps from 300 ps (the lead edge at slow). The remaining spread is mostly the rppd's own 10 %.

The `pfdcp` bench was then run on this circuit at the three sign-off corners and at the four crossings, with one ngspice job. The oscillator core came from its extracted layout and every other block from its schematic. At ss_cold the bench's kvco run stopped on "Timestep too small" at the bias cell's HBTs, as the crossings guide records for that crossing, so it was run again from a copy of the crossings configuration with Gear integration, without the nodeset terms.

| Row | tt | slow | fast | Results table (tt, slow, fast) |
|---|---|---|---|---|
| reference_spur (dBc) | -74.65 | -76.24 | -71.08 | -74.89, -76.21, -71.38 |
| static_phase_error (ps) | 5.80 | 6.55 | 3.45 | 5.54, 6.554, 3.705 |
| static_phase_error_mismatch (ps) | 16.84 | 12.57 | 12.22 | 14.31, 17.72, 10.37 |
| pump_mismatch (%) | 0.499 | 0.746 | 0.533 | 0.9163, 1.012, 0.8921 |
| pfd_reset_pulse_typical (ps) | 270 | 380 | 200 | 270 at tt |
| pfd_reset_pulse_slow (ps) | 270 | 380 | 200 | 380 at slow |
| window_clear_in_lock | 0 | 0 | 0 | 0, 0, 0 |
| window_clear_at_200ps | 0 | 0 | 0 | 0, 0, 0 |
| window_set_at_300ps | 1 | 1 | 1 | 1, 1, 1 |
| preset_settling (ns) | 76.67 | 110.3 | 54.47 | 76.67, 110.3, 54.47 |

| Row | ss_cold (Gear) | ff_hot | ss_bcs | ff_wcs | Crossings table (same order) |
|---|---|---|---|---|---|
| pump_mismatch (%) | 0.112 | 0.080 | 0.502 | 0.120 | 0.112, 0.080, 0.502, 0.120 |
| pfd_reset_pulse (ps) | 370 | 240 | 380 | 200 | 370, 240, 380, 190 |
| window_clear_in_lock | 0 | 0 | 0 | 0 | 0, 0, 0, 0 |
| window_clear_at_200ps | 0 | 0 | 0 | 0 | 0, 0, 1 (missed), 0 |
| window_set_at_300ps | 1 | 1 | 1 | 1 | 1, 1, 1, 0 (missed) |
| preset_settling (ns) | 193.2 (missed) | 60.50 | 84.91 | 72.00 | 193.24 (missed), 60.50, 84.91, 72.00 |

Every row met in the results table is met again, and the two window rows missed at ss_bcs and ff_wcs are now met. The only row missed is preset_settling at ss_cold, which was missed before with the same figure and does not involve the PFD. The nominal figures moved by at most 0.26 ps of static phase error and 0.3 dB of spur. The mismatch figures moved more (static_phase_error_mismatch at slow from 17.72 to 12.57 ps, pump_mismatch at slow from 1.012 to 0.746 %). The PFD is the first subcircuit in every deck, and this change alters its devices (four delay cells and two cmim out, two gate capacitors in, inv_1 to inv_2), so the mismatch draws of the devices after it probably differ. That cause was not split by a run. The results table was made at an earlier commit than the working copy, and the crossings table at a still earlier one.

### What was not run

The following were not run on attempt 2:

- The window with device mismatch. The bench's mismatch samples leave out the window, and the window's mismatch was not estimated in a scratch deck.
- The model, loop and start-up benches, and the top level. Each window clock now loads ref and fb with a sg13g2_inv_2 and a flip-flop's data input in place of a sg13g2_inv_1 and a delay cell.
- The rest of `signoff run`, including the faults and the CPU budget.

No third attempt was made.
