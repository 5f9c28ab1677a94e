# Bank bit 2 split into two nets

## What failed

The first extraction of the complete core (`signoff extract signoff/vco_core.toml vco_core`) did not match the schematic: 14 cap_cmim against 12 and 16 sg13_lv_nmos against 15 (parallel ones counted as one), with an extra top plate on outp and on outn.

## Cause

Bit 2 has four units a side in two rows, and each row had its own Metal5 bottom plate, 0.4 um from the other. Only the lower row's plate was joined to the pull-ups, so the upper row and the switch row beside it formed a second bank node on each side.

## Fix

Each bit has one Metal5 bottom plate that spans all of its rows, and the switch rows of bit 2 both land on it.
