# Bias cell's bandgap held at low current in decks that start from DC

## What failed

The clean-clone `.ci/run` of commit cf1e40c failed on lock_every_corner at slow: the loop bench reported `locked` 0. `signoff sim signoff/fintank.toml loop --corner slow` at commit 4241996 gave the same. In its settling run the phase error fell from 304 ps to 2.4 ps over the 100 reference cycles at about 3 ps a cycle, where at tt it is within 50 ps after 20 cycles, so the last 20 cycles were not within the 50 ps window.

## Cause

The pump ran at a small part of its current. A copy of the settling deck with `op` in place of the transient gave:

| node | settling deck at slow | bias cell alone at slow |
|---|---|---|
| a, b | 0.133 V | 0.577 V |
| e | 0.133 V | 0.502 V |
| vg | 0.778 V | 0.584 V |
| q (start-up latch) | 1.105 V, set | 1.123 V, set |
| vbias_hi, vbias_lo | 0.105 V, 0.079 V | 0.976 V, 0.603 V |

At a = 0.13 V the HBTs carry nothing, both rppd strings alone hold a = b at any current, and the amplifier's NMOS pair, whose gates are on a and b, sits far below its threshold, so the 2 mV offset of xob cannot pull vg down. The start-up latch was set there, because two units of that current still beat its pull-down at 125 C, and the latch was reset only by pd. Every deck that starts the cell from DC with pd low depends on the cell's nodeset to find the running point. In the whole loop at slow the operating point went through gmin stepping and came out at this second point, and the transient kept it. A supply dip that leaves pd low could leave a chip at the same point. That case was not simulated.

## Fix

The latch is now reset while a is low, not by pd. A PMOS of 0.5u/10u and an NMOS of 1u/1u whose gate is a make the detector, and its output dz drives the reset NMOS. dz falls as a passes 0.21 to 0.41 V over the corners (DC sweep of the two devices), against a of 0.565 to 0.777 V in operation. The latch's keeper is fed from pdb, so pd still lets q fall. The cell holds 60 MOSFETs.

## Attempts

Each was run through the bias bench (`benches.bias` on a scratch copy of the cell, at the three corners and four crossings).

| cell | detector | worst bias_startup | pd current at tt | kept |
|---|---|---|---|---|
| 1 | NMOS 0.5u/4u (dz falls at 0.42 to 0.54 V), PMOS gated by pd | 113.4 ns at ss_bcs | | no |
| 2 | NMOS 1u/1u, PMOS gated by pd | 94.6 ns at slow | 0.94 uA | no |
| 3 | NMOS 2u/0.5u (dz falls at 0.15 V at ff_hot), PMOS on | 94.4 ns at slow | 0.04 uA | no |
| 4 | NMOS 1u/1u, PMOS on | 94.6 ns at slow | 0.04 uA | no |
| 5 | cell 4 with the keeper xlk fed from pdb | 94.6 ns at slow | 0.04 uA | yes |

In cell 2, dz floated while pd was high, so xlk could hold q set and the 1.1 Mohm pull-down drew 1 uA. Cell 3 falls too close to the 0.13 V point that was found. With cell 4 the operating point of the loop bench's band3 deck at slow failed after gmin and source stepping. Cell 5 feeds the keeper from pdb, so that pd lets q fall whatever dz does, and its operating point converged in that deck. The start-up is 12 ns later at slow than before (82.9 ns), because the injector stays on until a passes the detector. This was not traced further.

## Operating points in the benches' decks

A scratch script replaced the bias cell in 38 stored decks of the model, pfdcp, vco and loop benches (slow, fast and the four crossings) and ran `op` on each. With the former cell two decks started at the low point: the model bench's detector deck at slow (a = 0.089 V) and its chain deck at ss_bcs (a = 0.061 V). So the detector figures of the model bench at slow and the divider chain at ss_bcs in earlier runs were read with the bias cell at a small part of its current. With cell 5 every deck that converged started at the running point (27 decks; the other 11 are start-up decks that begin from a supply ramp, and pfdcp decks whose bias instance the script did not name).

## Result

In the settling deck of the loop at slow, the cell's operating point is the running one (the right-hand column above). Bias bench of the kept cell, figures at tt, slow, fast, ss_cold, ff_hot, ss_bcs and ff_wcs:

| figure | tt | slow | fast | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| bias_startup (ns) | 84.9 | 94.6 | 68.9 | 74.3 | 90.2 | 92.8 | 76.1 |
| pd current (uA) | 0.04 | 0.52 | 0.01 | 0.00 | 4.65 | 0.52 | 0.01 |
| power (mW) | 1.098 | 0.903 | 1.307 | 0.996 | 1.002 | 1.130 | 1.060 |

icp_r_v and the pushing rows are unchanged to the fourth digit.
