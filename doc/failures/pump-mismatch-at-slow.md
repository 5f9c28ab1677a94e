# Up/down mismatch over 2 % at slow

## What failed

In the eight-sample mismatch run of the `pfdcp` bench at slow, sample 2 read mismatch_pct = 2.16 % with vctrl held at 0.3 V (up 147.90 uA, down 144.71 uA), against the 2 % allowed in every sample. The nominal run read 0.24 %.

## Cause

Near the ends of the range the source (top) or the sink (bottom) works close to triode, so its current depends strongly on its drain voltage. The replica copies the output branch only as well as the servo amplifier holds rep at vctrl, and that amplifier's input offset was about 3 mV (pairs of 2 and 4 um2). At the bottom the 2 um NMOS switch also dropped 0.12 V, leaving the sink under 0.18 V.

## Fix

The servo pairs grew to 8/1 um (NMOS) and 16/1 um (PMOS) with 2 um long mirrors, and the NMOS switches to 3 um. Eight-seed DC scratch runs at slow then read at most 0.88 % at 0.3 V and 1.35 % at 0.84 V, where the old pump read 1.46 % and 1.53 %. The larger pairs raise the pump's own capacitance on vctrl to about 54 fF at 1 MHz and 150 fF at 100 MHz.
