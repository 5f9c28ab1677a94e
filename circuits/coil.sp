* Centre-tapped tank coil
.subckt coil outp outn ct

* Winding halves
* 0.6 nH a half gives 1.2 nH differential. 1.96 ohm a half sets Q = 11 at 6.4 GHz together with the shunt losses below.
L1 outp half_p 0.6n
R1 half_p ct 1.96
L2 outn half_n 0.6n
R2 half_n ct 1.96

* Interwinding capacitance
Cwinding outp outn 5f

* Oxide and substrate at each end
* About 7700 um2 of top metal over 10 um of oxide and its fringe give 20 fF an end.
* The substrate returns to ct, which joins vdda and is an AC ground like vss.
Coxide_p outp substrate_p 20f
Rsubstrate_p substrate_p ct 1k
Csubstrate_p substrate_p ct 5f
Coxide_n outn substrate_n 20f
Rsubstrate_n substrate_n ct 1k
Csubstrate_n substrate_n ct 5f

.ends coil
