# Idle-branch buffer could not take the acquisition current

## What failed

During acquisition the dumped branches of the pump stop cancelling. With fb leading, the down sink serves vctrl and the whole up current goes into idle, and with fb lagging the sink draws its whole current from idle. At code 15 of the doubled pump that is up to 460 uA. The first-cut buffer had a PMOS output stage over a fixed 40 uA sink, so it could source but not sink more than 40 uA.

Scratch runs of the `pfdcp` bench's lock deck at code 15 with fb held 300 ps ahead of or behind ref (vctrl from 0.6 V, eight cycles after four to settle) showed it on the first-cut pump (230 uA at code 15):

| run | charge a cycle against DC current times pin offset | idle − vctrl | buffer output currents, peak |
|---|---|---|---|
| first cut, tt, fb ahead | 0.84 | −58 to +472 mV | sink 44 uA |
| first cut, tt, fb behind | 0.81 | −449 to +38 mV | source 141 uA, sink 42 uA |
| first cut, slow, fb ahead | 0.85 | −76 to +431 mV | sink 43 uA |
| first cut, slow, fb behind | 0.79 | −409 to +46 mV | source 115 uA, sink 42 uA |

With the doubled pump and the first-cut buffer, idle moved up to 0.43 V away from vctrl at tt with fb ahead.

## Cause

idle carries only about 0.3 pF of its own. A 300 ps pulse of 460 uA is 138 fC, which no buffer of a few tens of MHz can follow, so idle jumps. When the branch switches back to vctrl, the drain of the source or sink carries that step into the filter. A fixed sink of 40 uA also cannot hold idle against a longer imbalance.

## Fix

The output stage is class AB: a 56/0.5 um PMOS and a 24/0.5 um NMOS driven from the two halves of the input stage, with a floating pair between their gates biased from two diode stacks. It idles near 45 uA at the middle of the range and carries 500 uA either way at both ends of the control range at slow with idle within 10 mV of vctrl (DC scratch runs). A 3 pF cmim on idle takes the charge of a short pulse.

The same runs on the re-sized pump:

| run | charge a cycle against DC current times pin offset | idle − vctrl | buffer output currents, peak |
|---|---|---|---|
| tt, fb ahead | 1.02 | −66 to +128 mV | sink 97 uA |
| tt, fb behind | 0.92 | −138 to +56 mV | source 99 uA |
| slow, fb ahead | 0.87 | −52 to +151 mV | sink 95 uA |
| slow, fb behind | 0.85 | −170 to +41 mV | source 96 uA |
| fast, fb ahead | 1.01 | −69 to +107 mV | sink 98 uA |
| fast, fb behind | 0.95 | −105 to +70 mV | source 104 uA |

Most of the remaining difference between idle and vctrl is vctrl's own ripple, since the pulse moves vctrl by about 0.12 V through C2 and the core's load. The slow corner's shortfall is the same with both buffers and comes from the switches' slower edges. The runs are scratch runs outside the benches (schematic, nominal devices). No bench row covers this case.
