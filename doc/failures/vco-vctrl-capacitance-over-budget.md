# Capacitance on vctrl over 0.3 pF

## What failed

The `vco` bench reads 997 fF on vctrl at 0.3 V and 367 fF at 0.9 V at tt (schematic, small-signal at the operating point, band 3), against 0.3 pF planned. At slow it is 944 and 421 fF and at fast 1107 and 359 fF.

## Cause

About 310 MHz of tuning at 6.4 GHz needs about 100 fF a side of large-signal capacitance change. With the tank swing smearing each segment's C-V over about 0.8 V, only 40 % or so of a segment's small-signal capacitance is used inside the control range, and every varactor sits at its full capacitance at 0.3 V. The source and drain junctions add about 150 fF.

## Status

Unmet. Meeting 0.3 pF would cut the tuning range to about a third, which the band plan cannot absorb. The loop filter must take the varactor capacitance as part of C2 (0.4 to 1.1 pF across the control range and corners).

## Attempts on the 450 fF budget

The plan now gives vctrl a budget of 0.45 pF, and the `vco` bench of the clean-clone CI run of commit ba85542 reads 340 to 1135 fF over the control range and the corners (extracted core). Scratch decks were taken from the release run's `vco` bench at slow (clean clone of commit 1f9c766, extracted core with merged fingers, the bias cell). The four MOS varactors were scaled in the extracted netlist, with their coupling capacitors and bias resistors unchanged. The capacitance was read at band 3, and band 0's reach about its middle tap (0.57 V). None of these changes is in the design.

| varactors | vctrl at 0.3 V | vctrl at 0.84 V | band 0 at 0.3 / 0.57 / 0.84 V | reach below | reach above |
|---|---|---|---|---|---|
| as drawn | 988 fF | 362 fF | 5.958 / 6.139 / 6.276 GHz | 181.8 MHz | 136.5 MHz |
| 0.7 times | 708 fF | 270 fF | 6.083 / 6.237 / 6.351 GHz | 153.9 MHz | 113.6 MHz |
| 0.5 times | 524 fF | 209 fF | 6.191 / 6.316 / 6.409 GHz | 124.4 MHz | 93.9 MHz |
| 0.4 times | 432 fF | 179 fF | 6.254 / 6.360 / 6.442 GHz | 106.1 MHz | 82.1 MHz |

Only the 0.4 scale meets 450 fF. There band 0 reaches 82 MHz above and 106 MHz below its middle tap, against 140 MHz each way, and its low end rises to 6.254 GHz, above the 6.24 GHz that the band map must reach. The varactor load stays, and the row vctrl_capacitance_budget stays on the pending list with these three attempts.
