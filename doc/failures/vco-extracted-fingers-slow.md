# Extracted core ten to a hundred times slower

## What failed

The first run of the core bench on the extracted core (`signoff sim signoff/vco_core.toml core --corner slow`) stopped at its 10-minute limit before any of its four oscillator points had finished. The same bench takes 19 s on the schematic. One 0.5 ns slice of the band 7 point at slow took 1.5 s on the schematic and about 12 s on the extracted netlist, and the whole 4 ns point took 91 s against 11 s.

## Cause

Magic writes every finger as a device of its own, so the 19 devices of the schematic become 364 (the tails alone 208). The 144 fingers of the pair, the bank switches and the varactors each take the kit's RF model with its own gate and substrate network. The 630 wiring capacitors cost little: the netlist with its fingers merged and every capacitor kept ran the slice in 2.0 s, and 1.6 s with no capacitors.

## Fix

`make extract` runs `signoff extract` and then scripts/merge_fingers.py, which joins parallel fingers of equal width, gate, bulk and parameters into one device of ng fingers with their summed width and junction areas and perimeters, and keeps every extracted capacitor. The PLL's configuration simulates that netlist (`extracted` of vco_core in signoff/fintank.toml). The core's own configuration keeps Magic's netlist, finger by finger, so that its rows are judged on the extraction as it comes, with a 30-minute limit.

The two netlists do not give the same frequency. One 4 ns run of band 7 at 0.84 V at slow, with the core bench's deck, gave:

| core netlist | frequency (GHz) | swing (V) |
|---|---:|---:|
| schematic with the former 30 fF wire estimates | 7.045 | 0.963 |
| schematic without them | 7.169 | 0.962 |
| merged extraction without its wiring capacitors | 7.710 | 1.087 |
| merged extraction | 7.121 | 1.101 |
| Magic's extraction, finger by finger | 6.934 | 1.221 |

signoff gives every extracted device pre_layout=0, with which the kit's models drop the gate overlap and fringe capacitance that they estimate for a schematic device. That raises the tank by 7.5 %, and the extracted wiring takes 7.6 % back. Finger by finger, each RF finger carries its own overlap and fringe terms, which signoff's notes put at up to 20 % more gate capacitance than one device of many fingers, and the tank runs 2.7 % lower again. The merged netlist runs each drawn device as the kit's model describes a device of ng fingers, as the schematic does. The band plan keeps the 6.4 GHz target and the top-band row inside all three.
