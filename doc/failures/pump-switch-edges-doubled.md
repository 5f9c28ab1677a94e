# Doubled pump switches spread the phase error between the ends

## What failed

With the pump's switches doubled (10 um PMOS, 6 um NMOS) and the PFD's drivers left at their first-cut sizes, the `pfdcp` bench read a static phase error of 12.5 ps at vctrl 0.3 V and 0.5 ps at 0.9 V at tt, against 5.8 and 2.5 ps before, and 23.4 ps in the worst of eight mismatch samples against 17.1 ps (run `signoff sim signoff/fintank.toml pfdcp --corner tt`, schematic). Scratch runs of the bench's zero-charge search read +7.1 and +3.7 ps at slow and +14.2 and −2.3 ps at fast.

## Cause

The switches' gates doubled the load on upb, up, dn and dnb, so their edges slowed. A switch turns on when its gate passes its source by a threshold, and its source follows vctrl, so the slower the edge, the more the pulse width depends on vctrl. At the bottom of the range the PMOS turns on late and the up pulse is short.

## Fix

The drivers of the four pump inputs (the main-switch inverters, the dump NOR and NAND) and the dummy load on dn_n that matches the NOR's load on up_n are twice as wide, which keeps the first cut's 7.5/2.2 um ratio. Scratch runs of the zero-charge search then read:

| PFD output stage | tt, 0.3 V / top | slow | fast |
|---|---|---|---|
| first cut | +13.1 / +1.2 ps | +7.1 / +3.7 ps | +14.2 / −2.3 ps |
| main and dump drivers twice as wide | +11.1 / +7.7 ps | −0.1 / +3.6 ps | +12.4 / +7.0 ps |
| the same, with the dummy load on dn_n doubled too (built) | +6.0 / +2.5 ps | −6.2 / −3.1 ps | +4.9 / +1.1 ps |

With the dummy load doubled, a ratio of 14/4.7 um read +0.2 and −4.3 ps at tt but −15.1 and −13.4 ps at slow, so the first cut's ratio was kept. Doubling the inverters ahead of the main drivers as well moved tt to −5.7 and −16.3 ps.
