# Detector start mismatch missed the static phase error at slow

## What failed

A deck built as pll_top joins the PFD, pump and filter (fb from an inverter of the divider's output size, the acquisition code 7, vctrl at 0.3 V, 0.57 V and 0.84 V, 32 cycles a run) read a zero-charge offset of 32.3 ps at slow on one of six mismatch samples, against the 30 ps limit. The `pfdcp` bench had passed because it measured at code 5, at the two ends of the range only, with fb from a kit buffer, and after one settling cycle.

## Cause

Each pulse started on its own sg13g2_dfrbp_1's clock-to-Q edge, about 290 ps at slow, through minimum devices, and then through gate and driver stages of 1.5 to 3 um into heavy loads. In PFD-only scratch runs at slow (fb from the divider's inverter, 30 seeds) the start of the dn pulse after fb, less the start of the up pulse after ref, was +14.8 ps nominal with a sigma of 8.7 ps, and in the lock deck at 0.57 V (12 seeds) the zero-charge offset was -13.2 ps on average with a sigma of 11.4 ps, worst -35.6 ps. Most of the nominal 15 ps came from fb's slower edge, which the kit flip-flop's long clock path turned into delay.

The bench also read the lock point before the pump had settled. The charge a cycle drifts for about eight cycles after a deck starts, and the search's slope read 15 % below the pump current, so the old secant step moved the figure by up to 2 ps.

## Fix

The bench now runs as the failing deck did: fb through the divider's output inverter with the controller's 10 fF, code 7, three vctrl points, eight settling cycles before the lock cycles, and the pump's own current as the secant slope. A project row, `static_phase_error_mismatch_slow`, holds 16 samples at slow. On the former detector that bench missed the row.

The detector flip-flops are now precharged stages clocked by ref and fb themselves (one 8 um NMOS stack and a 4/8 um inverter, about 120 ps at slow), and the gate stacks and the polarity stages were doubled to 6 um and 3/6 um. In the PFD-only runs the start difference became +5.0 ps nominal with a sigma of 4.4 ps, and in the lock deck at 0.57 V (16 seeds) +3.9 ps on average with a sigma of 7.6 ps, worst +18.9 ps. What is left of the sigma is mostly the pump's own current mismatch over the 450 ps that both pulses are on.

## Attempts that were not kept

- The same flip-flop with a 4 um stack and a 2/4 um inverter, with the old gate stages: sigma 4.8 ps in the PFD-only runs, and -16.7 ps on average with a sigma of 7.8 ps in the lock deck (12 seeds).
- A two-inverter buffer on each input ahead of the flip-flops: the nominal start difference grew to 16.6 ps and the sigma to 7.0 ps.
- A kit buffer in place of the reset delay cell, to shorten the time both pulses are on: the dn pulse no longer reached the pump's switch, so the pump had a dead zone.
