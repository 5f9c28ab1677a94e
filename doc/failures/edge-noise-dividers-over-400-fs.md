# Divider and PFD edge noise over 400 fs at slow

## What failed

The Budgets table of the Architecture document allows the dividers and PFD 0.3 ps of the jitter, and the work order asks for the dominant stage to be redesigned while they give more than 400 fs at slow. `signoff sim signoff/fintank.toml model --corner slow` at commit 5fdec14 gave 421 fs for the dividers and PFD through the loop, with 0.805 ps in total and 654 fs from the pump.

## Cause

No single stage dominated. The table below splits the 421 fs by stage, each stage's white and low-offset parts shaped by the loop of that model run. The split comes from the scratch runs described under Attempts, whose sum read 420 fs.

| stage | through the loop | slew | dt/dI |
|---|---|---|---|
| tspc 4 | 134 fs | 5.8 V/ns | 1324 fs/uA |
| tspc 3 | 128 fs | 9.6 V/ns | 613 fs/uA |
| up and dn flip-flop slave nodes | 126 and 125 fs | 5.3 V/ns | 1270 to 1313 fs/uA |
| tspc 2 | 119 fs | 8.5 V/ns | 638 fs/uA |
| up and dn flip-flop buffers | 115 fs each | 11.2 V/ns | 1271 to 1300 fs/uA |
| dnb inverter | 86 fs | 10.2 V/ns | 372 fs/uA |

By group, the two detector flip-flops gave 295 fs, the TSPC stages and buffer 243 fs, the gates to the pump 160 fs, and the converter and divide-by-2 64 fs.

Three sizes set most of it:

- Stage 4 of the TSPC starts each rising edge of fb with its falling output, through a series pull-down of two 0.7 um NMOS into the 6 um output buffer.
- In sg13g2_dfrbp_1 the slave node drives the unused Q_N inverter beside the inverter to Q, so it slews at 5.3 V/ns.
- The dnb and up inverters (1.5 um and 3 um) drive 14 um and 19 um of gate.

## Attempts

Each figure below comes from a scratch configuration kept outside the repository. It includes signoff/fintank.toml, points the `pfd` and `div16_tspc` cells at edited copies, and adds a command bench that runs `benches.noise.divider_noise` at the lock point of the model run above (band 3, code 2, 0.5132 V, 877 MHz/V) and shapes the result and each stage through that run's loop. One run takes about 6 CPU-minutes at slow. The static phase error figures come from `signoff sim FILE pfdcp --corner slow` on the same scratch configurations.

| step | change | dividers and PFD at slow | kept |
|---|---|---|---|
| 0 | none | 420 fs | |
| 1 | detector flip-flops sg13g2_dfrbpq_1 | 387 fs | replaced in step 10 |
| 2 | step 1, stage 4 pull-down 2 um | 358 fs | yes |
| 3 | step 2, stage 3 output PMOS 2 um, its evaluate stack 1.5 um | 396 fs (tspc 3 up to 213 fs) | no |
| 4 | step 2, stage 3 evaluate stack 2 um | 365 fs (tspc 3 up to 145 fs) | no |
| 5 | step 2, stage 4 clocked devices 0.5 um | 356 fs | yes |
| 6 | step 5, up and dnb inverters 3 um and 6 um | 348 fs | no |
| 7 | step 6, dn pass gate 3 um and 6 um | 347 fs | no |
| 8 | step 6, stage 2 and 3 output PMOS 1.5 um at 0.2 um length | 347 fs | no |
| 9 | step 6 with sg13g2_dfrbpq_2 | 335 fs | no |
| 10 | step 5 with sg13g2_dfrbpq_2 | not run | replaced in step 11 |
| 11 | step 10, dnb inverter 3 um and 6 um, dn_n dummy load reduced by as much | 339 fs | yes |
| 12 | step 11, stage 3 clocked devices 0.5 um | 402 fs (tspc 3 up to 250 fs) | no |

Step 9 failed the `pfdcp` bench at slow. Its nominal static phase error was 15.7 to 17.1 ps, against 3.9 to 6.5 ps for step 10, which differs only in the two inverters, and mismatch sample 2 read 32.0 ps against the 30 ps limit. Step 11 therefore leaves the up inverter as it was. It widens only the dnb inverter and takes the same gate width off the dummy load on dn_n, so both up_n and dn_n keep their load, and its nominal error was 1.1 to 5.8 ps.

The larger output PMOS of step 3 cut that device's own part of the stage's noise current, but the input latch NMOS (stage3_input_n) then gave 75 % of the stage's noise current at 10 kHz, against 28 % in step 5. Its noise reaches the held output only through the internal nodes a and b at their frozen voltages, the kind of transfer that the design review questioned for stage outputs. Steps 4 and 12 raised the same stage through its evaluate and clocked devices. In steps 5 and 11 the output PMOS gives 76 % of the noise current of stage 2 and 70 % of stage 3's at 10 kHz, mostly flicker noise, and no size tried here brought either stage below about 115 fs.

## Fix

Only the TSPC part of step 5 is in the design. The detector flip-flop change of step 11 was not taken, because the `pfdcp` bench failed with it at fast (see Open points).

| cell | device | before | after |
|---|---|---|---|
| div16_tspc | stage 4 pull-down stack (xstage4_output_clock, xstage4_output_n) | 0.7 um | 2 um |
| div16_tspc | stage 4 clocked input, precharge and clocked evaluate (xstage4_clock_p, xstage4_precharge, xstage4_clock_n) | 1 um | 0.5 um |

The PFD keeps sg13g2_dfrbp_1, the 1.5 um and 3 um dnb inverter and its dn_n dummy load.

## Results

The figures come from the schematic of every block with the extracted oscillator core, from `signoff sim signoff/fintank.toml model --corner slow` at commit 5fdec14 (before) and at commit 4241996 (after, TSPC change alone). The loop of the later run trimmed to 5.07 MHz, so the shaped terms of the two runs are not taken through the same loop.

| figure, slow | before | after |
|---|---|---|
| dividers and PFD through the loop | 421 fs | 390 fs |
| jitter, all sources | 0.805 ps | 0.781 ps |
| white part a reference edge (stage sum) | 1002.4 fs | 964.0 fs |
| low-offset part a reference edge, 10 kHz to 100 MHz (stage sum) | 300.7 fs | 274.7 fs |
| divider delay, tank to fb | 704.8 ps | 606.0 ps |
| reset pulse (model bench) | 376.1 ps | 376.1 ps |
| phase window (model bench) | 264.1 ps | 264.1 ps |

In the later run the largest low-offset stages are tspc 3 (109.0 fs), tspc 2 (104.7 fs), the flip-flop slave nodes (77.0 and 77.2 fs) and the flip-flop Q nodes (69.0 and 73.5 fs), each a reference edge. The dividers and PFD stay under the 400 fs that the work order set, with 10 fs to spare. The same CI run that made the after figure gave 0.781 ps at slow, the highest of the three corners, against the 1.2 ps stretch row.

## Open points

The PFD change of step 11 gave a further 51 fs in the scratch runs but is not in the design. With it the `pfdcp` bench at fast read a static phase error of up to 45.6 ps over the mismatch samples, against the 30 ps limit. The table below is from those runs.

| `pfdcp` at fast, 8 mismatch samples | before | after step 11 | after step 11, with four idle NMOS |
|---|---|---|---|
| static phase error | 0.4 to 12.3 ps | 0.0 to 45.6 ps | 0.1 to 9.5 ps |
| pump mismatch | 0.0 to 1.90 % | 0.0 to 4.51 % | 0.0 to 4.28 % |

Any change of the PFD's device count moves the random draws of every device after it, so the samples are not paired with the earlier ones. Four idle NMOS added after the flip-flops restore the pump's draws, and the static phase error then fell inside the limit. The idle NMOS carry no signal, so with step 11 the row at fast passes or fails on the draw alone, and a design that depends on the draw was not taken. PFD-only scratch runs over 24 seeds gave a clock-to-Q difference between the two flip-flops of 6.0 ps rms at slow and 3.0 ps at fast with sg13g2_dfrbpq_2, against 7.9 ps and 3.9 ps for sg13g2_dfrbp_1, so the faster flip-flop itself matches better. A run over more mismatch samples would show whether the 45.6 ps draw is a tail of that spread or a systematic offset. It was not made.

The pump mismatch figures of that table came from the bench's former DC sweep, which landed on a wrong operating point in some samples (18 to 183 uA at one end instead of about 300 uA). The bench now reads the mismatch from a transient with four held points, and at fast on the current design it gives 0.002 to 0.534 % over the eight samples (commit 4241996).
