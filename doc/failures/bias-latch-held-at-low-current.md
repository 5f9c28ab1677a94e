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

At a = 0.13 V the HBTs carry nothing, both rppd strings alone hold a = b at any current, and the amplifier's NMOS pair, whose gates are on a and b, sits far below its threshold, so the 2 mV offset of xob cannot pull vg down. The start-up latch was set there, because two units of that current still beat its pull-down at 125 C, and only pd resets it. Every deck that starts the cell from DC with pd low depends on the cell's nodeset to find the running point. In the whole loop at slow the operating point came out at this second point, and the transient kept it. A supply dip that leaves pd low could leave a chip at the same point. That case was not simulated.

## Fix

A low-current guard was added beside the latch, which is unchanged. A PMOS of 0.5u/10u and an NMOS of 1u/1u whose gate is a make a detector. Its output dz is high while a is below 0.21 to 0.41 V over the corners (DC sweep of the two devices), against a of 0.565 to 0.777 V in operation. dz drives xtk, an NMOS of 0.3u/10u from vg to pd, an eighth of the start-up injector's W/L, which pulls vg down until the amplifier takes over. xtk's source is pd, as the injector's is, so it carries nothing while powered down. The power-down pull-down on bb (xd3) was taken out, since the latch, which pd resets, already holds bb at zero through xs4 in power-down. The cell holds 60 MOSFETs.

The loop decks' ties to ground went from 10 Gohm to 1 Gohm (`.options rshunt=1e9`), because with the guard the loop bench's phase deck at slow failed its operating point after gmin and source stepping, as it once did for the TSPC's floating nodes (doc/failures/loop-operating-point-extracted-slow.md). With 1 Gohm the phase, band, slope and search decks at slow converged by dynamic gmin stepping alone.

## Attempts

Each was run through the bias bench (`benches.bias` on a scratch copy of the cell, at the three corners and four crossings), and the loop bench's stored decks at slow were run to their first transient step with it.

| cell | change | worst bias_startup | pd current | kept |
|---|---|---|---|---|
| 1 | latch reset by the detector (NMOS 0.5u/4u, dz falls at 0.42 to 0.54 V) instead of pd | 113.4 ns at ss_bcs | | no |
| 2 | latch reset by the detector (NMOS 1u/1u), detector PMOS gated by pd | 94.6 ns at slow | 0.94 uA at tt | no |
| 3 | cell 2 with the detector PMOS always on and the keeper fed from pdb | 94.6 ns at slow | 4.65 uA at ff_hot | no |
| 4 | no latch: injector and xs4 gated by the detector | 112.1 ns at slow | | no |
| 5 | latch as before, guard xtk from vg to vss | 82.5 ns at slow | 8.0 uA at ff_hot | no |
| 6 | cell 5 with xtk's source on pd, xd3 taken out | 82.5 ns at slow | 4.70 uA at ff_hot | yes |

In cell 2, dz floated while pd was high, so the keeper could hold q set and the 1.1 Mohm pull-down drew 1 uA. The latch reset by the detector held the injector on until a passed the detector, which cost 12 ns at slow, and without a latch the injector faded as a passed it, which cost 30 ns. The operating point of the loop bench's phase deck at slow failed with cells 3 and 6 at 10 Gohm ties and converged with cell 6 at 1 Gohm. In cell 5, xtk drew current from vg, which pd holds at vdda, so the power-down current rose past 5 uA.

A scratch script also ran `op` on 38 stored decks of the model, pfdcp, vco and loop benches with the former cell. It found the low point in the model bench's detector deck at slow (a = 0.089 V) and its chain deck at ss_bcs (a = 0.061 V). The transient's own operating point of those two decks, which is what the benches use, found the running point (a = 0.577 V and 0.565 V), so those figures were not affected. `op` and the transient's operating point take different paths in ngspice.

## Result

Bias bench of the kept cell, scratch runs at the seven corners and crossings:

| figure | tt | slow | fast | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| bias_startup (ns) | 66.3 | 82.5 | 64.2 | 76.4 | 68.7 | 77.6 | 69.6 |
| pd current (uA) | 0.04 | 0.52 | 0.01 | 0.00 | 4.70 | 0.52 | 0.01 |
| power (mW) | 1.098 | 0.903 | 1.307 | 0.996 | 1.002 | 1.130 | 1.060 |

icp_r_v and the pushing rows are within 0.1 mV and 0.5 mV/V of the former cell's.

`signoff sim signoff/fintank.toml loop --corner slow` at commit d6a300e, on a machine shared with a CI run, then locked: the settling run's phase error was within 50 ps after 20 cycles, the check runs held with 8.0 ps of common drift, model agreement 1.66 % and 11.94 mW (schematic blocks with the extracted core). The band run read 6.4627 GHz at 0.570 V, where the run with the bandgap at low current read 6.4479 GHz, since its varactor biases sat at 0.105 and 0.079 V.

The clean-clone `.ci/run` of commit d6a300e then failed in another family of decks. The model bench's divider chain deck at tt, its edge-path snapshot at fast and the loop bench's chain run for its model at tt failed their operating points after every stepping method, with the TSPC's floating nodes tied to ground through 1 Tohm. In copies of those three decks, 1 Gohm ties converged by dynamic gmin stepping or at once, as they had in the loop decks, so the model bench's chain deck and the noise bench's snapshot deck took 1 Gohm at commit dfd66c8. The former cell had needed source stepping in the chain deck at tt too. `signoff sim` of the model and stability benches at tt, slow and fast and of the loop bench at tt and fast then ran to the end (README Results).
