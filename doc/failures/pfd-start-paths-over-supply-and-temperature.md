# Detector start paths drifted apart at ss, 1.14 V and −40 °C

## What failed

With detector and pump mismatch, the static phase error at ss, 1.14 V and −40 °C (the ss_cold crossing) exceeded the 30 ps limit. An issue report measured it in a deck built as pll_top joins the PFD, pump and filter: −20.7 ps at 0.57 V on nominal devices and −38.8 ps on seed 1. The project's own bench then showed the same fault. The crossings configuration gained a row of 8 mismatch samples at ss_cold, and on the detector as it stood (commit efcdc34 with that row, `scripts/crossings.py --benches pfdcp --corners ss_cold ff_hot --jobs 8`) it read 34.58 ps at sample 3, with 3 of 24 figures beyond 30 ps. Nominal devices read 21.63 ps. The other row, 8 samples at ff, 1.26 V and 125 °C, read 13.91 ps.

The benches had passed because the `pfdcp` bench drew its samples only at tt, slow and fast, where the nominal error stayed within 7.3 ps. The crossings configuration judged no static phase error and drew no samples.

## Cause

Scratch runs timed each stage of both start paths, from the pin's vdd/2 crossing to the switch drive's. They used the `pfdcp` bench's own search and lock decks with a fixed 700 fF vctrl load, at tt, slow, fast, the four crossings and ff at 1.26 V and 125 °C. The dn start less the up start ran from −8.3 ps (ff, 1.26 V, 125 °C) to +24.0 ps (ss_cold). Stage by stage (dn stage less up stage, ps):

| corner | flip-flop stack | flip-flop inverter | gate | inverter or pass gate | driver | sum |
|---|---|---|---|---|---|---|
| slow | +8.8 | +2.3 | +22.2 | −26.5 | −5.6 | +1.2 |
| ss_cold | +15.7 | +8.3 | +25.4 | −23.5 | −1.6 | +24.3 |

From slow to ss_cold, 165 °C apart at the same supply, the difference moved by 23.1 ps, and 12.9 ps of it lay in the flip-flops. Each 8 µm precharged stack was clocked straight from its pin. fb comes from the divider's 2/4 µm inverter into 30 fF, and its edge is slower than ref's, so the stack turned the edge difference into a start delay. That delay grows at low supply and in the cold, where the stack's threshold is a larger share of the supply. The rest came from the stages after them, which differ by kind: an inverter and an NMOS pull-down on the up side, a pass gate and a PMOS pull-up on the dn side.

The slow pin edge also made the stacks' mismatch count for more. Seven samples at ss_cold in the same scratch decks spread the middle point with a sigma of 8.9 ps, worst −33.3 ps.

## Fix

Each flip-flop now takes its clock through two inverters of one size, 2/4 µm and then 6/12 µm, so both stacks see the same sharp edge, and each pin carries 6 µm of gate. The 12 µm PMOS dummy on dn_n is gone, since the pass gate already puts part of dn_q's load there. The dn gate stack is 4.5 µm against up's 4 µm, which centres the error. In the scratch runs the start difference spans −14.7 to −4.2 ps over the same eight corners and crossings, and the nominal zero-charge offsets lie between −2.9 and +13.2 ps over the three vctrl points, against −20.7 to +7.9 ps before.

The `pfdcp` bench on the present detector (schematic blocks, extracted core) meets the rows. At the crossings (commit c5f7ca5, `scripts/crossings.py --benches pfdcp --jobs 8`) the sample rows read 23.20 ps at ss_cold and 16.98 ps at ff_hot with 1.26 V, and nominal devices read at most 12.97 ps (ff_wcs, 0.3 V). In the clean-clone CI run of commit c5f7ca5 it read, at tt, slow and fast, at most 12.98, 4.70 and 10.45 ps on nominal devices, 21.31, 15.93 and 18.39 ps over 8 mismatch samples, and 15.93 ps over 16 samples at slow. The centring over every corner costs tt and fast some of their margin: the previous detector read 13.6 and 11.5 ps there over 8 samples. Pump mismatch stays at most 1.15 %, and the reference spur is at worst −56.3 dBc (slow), against −63.2 dBc before.

An input buffer had been tried once before, ahead of the kit flip-flops (attempt 2 of "Detector start mismatch missed the static phase error at slow"). There it lengthened a clock path that was already slow. Ahead of the precharged stacks it sharpens the only edge that the stack sees.

## Attempts that were not kept

Nominal zero-charge offsets over 0.3 V, the middle and vdd − 0.3 V, in the scratch decks. The first four were run at tt, slow, fast, ss_cold, ff_hot and ff at 1.26 V and 125 °C, the others at ss_bcs and ff_wcs as well.

1. Clock buffers of 1/2 µm and 3/6 µm, dummy kept at 12 µm: −16.9 to +2.8 ps. The spread fell by a third, and its centre sat at −7 ps.
2. The same with the dummy at 6 µm: −13.2 to +6.3 ps.
3. Attempt 1 with the dn flip-flop's inverter PMOS at 10 µm, to start dn sooner: −17.9 to +2.7 ps. The wider gate slowed the dn stack by as much.
4. Attempt 1 without the PMOS dummy: −10.3 to +8.9 ps, and 7 samples at ss_cold read −30.8 ps at worst.
5. Clock buffers of 2/4 µm and 6/12 µm without the dummy, gate stacks 4 µm on both sides: −10.3 to +8.0 ps. Samples read −27.0 ps at worst at ss_cold (8), −25.6 ps at slow (16), +14.6 ps at tt (8), +15.3 ps at fast (8) and −11.6 ps at ff, 1.26 V and 125 °C (8). The negative ends were the nearer to the limit.
6. Attempt 5 with the dn gate stack at 5 µm: +3.7 to +18.6 ps.
