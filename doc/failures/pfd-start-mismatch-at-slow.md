# Detector start mismatch missed the static phase error at slow

## What failed

A deck built as pll_top joins the PFD, pump and filter (fb from an inverter of the divider's output size, the acquisition code 7, vctrl at 0.3 V, 0.57 V and 0.84 V, 32 cycles a run) read a zero-charge offset of 32.3 ps at slow on one of six mismatch samples, against the 30 ps limit. The `pfdcp` bench had passed because it measured at code 5, at the two ends of the range only, with fb from a kit buffer, and after one settling cycle.

## Cause

Each pulse started on its own sg13g2_dfrbp_1's clock-to-Q edge, about 290 ps at slow through minimum devices. In PFD-only scratch runs at slow (fb from the divider's inverter, 30 seeds), the start of the dn pulse after fb, less the start of the up pulse after ref, was +14.8 ps nominal with a sigma of 8.7 ps. In scratch runs of the bench's lock deck at 0.57 V (12 seeds, eight settling cycles) the zero-charge offset was -13.2 ps on average with a sigma of 11.4 ps, and seed 10 read -35.6 ps. Most of the nominal 15 ps came from fb's slower edge, which the kit flip-flop's long clock path turned into delay.

The bench also read the lock point before the pump had settled. The charge a cycle drifts for about eight cycles after a deck starts, and the search's slope read 15 % below the pump current, so the old secant step moved the figure by up to 2 ps.

## Fix

The bench now runs as the failing deck did: fb through the divider's output inverter with the controller's 10 fF, code 7, three vctrl points, eight settling cycles before the lock cycles, and the pump's own current as the secant slope. The project row `static_phase_error_mismatch_slow` holds 16 samples at slow. With the former detector put back (signoff sim of the bench at slow, commit 4dcc779 with the PFD of fa01559) that row was missed: samples 10 and 16 read 33.4 and 36.4 ps at worst, and six of the 48 figures lay outside 30 ps.

Each detector flip-flop is now a precharged stage clocked by ref or fb itself, one 8 um NMOS stack and a 4/8 um inverter, about 150 ps at slow. The reset delay cell only covered the kit flip-flop's minimum reset pulse, so it became one kit buffer, and both pulses are on together for 310 ps at slow instead of 380 ps. The 4 um gate stacks centre the error over the range and the corners. In the PFD-only runs the start difference became -4.0 ps nominal with a sigma of 4.6 ps (24 seeds). In the lock deck at slow (16 seeds) it read +0.8 ps on average with a sigma of 5.2 ps at 0.3 V and +1.1 ps with 5.4 ps at 0.57 V, worst -11.6 ps, and at tt at 0.3 V (8 seeds) +11.5 ps with 5.0 ps, worst +17.1 ps.

## Attempts that were not kept

1. The new flip-flop with a 4 um stack and a 2/4 um inverter, the rest unchanged: a sigma of 4.8 ps in the PFD-only runs, and -16.7 ps on average with a sigma of 7.8 ps in the lock deck at 0.57 V (12 seeds).
2. A two-inverter buffer on each input ahead of the flip-flops: the nominal start difference grew to 16.6 ps and the sigma to 7.0 ps.
3. The 8 um flip-flop with 6 um gate stacks, 3/6 um polarity stages and the old delay cell: the bench read +16.2, +4.2 and +5.2 ps at tt (0.3 V, middle, 0.84 V) and one of seven samples +27.5 ps at 0.3 V. The faster pulse starts left both pulses on for 450 ps at slow, and the low end sat 10 ps above the rest.
4. Polarity stages kept at 3/6 um with a 2/4 um pass gate, to move the dn side later: the lock point moved by less than 2 ps.
