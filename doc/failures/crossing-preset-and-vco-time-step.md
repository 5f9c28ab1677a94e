# Preset settling and a vco bench run at the crossings

## What failed

In the second pass of `make crossings` (schematic, `signoff sim -j 1 scripts/crossings.toml BENCH --corner CROSSING`), two cases had no fix:

- pfdcp at ss_cold: the preset brought vctrl and the R-C1 node within 1 % of the middle tap after 192 ns, against the project's 150 ns row. At slow the same bench reads 110 ns.
- vco at ss_bcs: the run of band 2 at -40 °C and 1.26 V, the cold point of the drift case, stopped with "Timestep too small" on node outp at 0.70 ns, as the tank started. The bench therefore printed no figure at that crossing.

## Cause

The preset gates and the ladder lose drive at slow devices and -40 °C, while the 28 pF of C1 is unchanged, so the settling time grows. It is not shown which of the two dominates. The vco stop is the trap recorded in "Start-up deck stops where the tank starts": trap integration with the bench's maximum step fails where the tank's growth is fastest. It was not seen at the three sign-off corners.

## Status

Not fixed. Both are listed under `crossings` in signoff/pending. The preset time stays within the controller's 200 ns preset wait (register B). For the vco run, a smaller maximum step around the tank start, as the start-up run now takes, is the fix to try first.
