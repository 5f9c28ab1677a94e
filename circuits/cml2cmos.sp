* CML to CMOS converter
.subckt cml2cmos inp inn out vddd vss

* Input pair
* 4 um keeps the load on the divider light and still steers the tail with the 0.3 V that the
* divider gives at 8.9 GHz input.
xpair_p mirror inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_n amplified inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
* 125 ohm tail, about 0.6 mA from the divider's output common mode
* Half the first cut's 250 ohm, because at slow devices and -40 C the pair was too slow for 8.9 GHz
xtail tail vss vss rppd w=2u l=0.7u b=0

* Mirror load
* 10 um keeps the mirror node's swing small and its pole far above 4.45 GHz, and lets the
* output reach within 0.15 V of both rails.
xmirror_diode mirror mirror vddd vddd sg13_lv_pmos w=10u l=0.13u ng=5
xmirror_out amplified mirror vddd vddd sg13_lv_pmos w=10u l=0.13u ng=5

* Self-biased inverter
* The amplifier's output is AC-coupled and the inverter is held at its own threshold by the
* feedback resistor, so no DC offset between the two skews the duty cycle.
* 37 fF against about 16 fF of gate, and 21 kohm of feedback
* 4/8 um, twice the first cut, so the output inverter's input still has phases over 100 ps at
* slow devices and -40 C (doc/failures/chain-8g9-slow-cold.md)
xcouple amplified coupled cap_cmim w=5u l=5u
xfeedback coupled inverted vss rppd w=0.5u l=40u b=0
xinvert_n inverted coupled vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xinvert_p inverted coupled vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2

* Output inverter
* Drives the TSPC's first stage, about 10 fF of clock gates, rail to rail at 4.45 GHz
xdrive_n out inverted vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdrive_p out inverted vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2

* Estimated wiring
* Within the cell, 5 to 10 um a net
cwire_mirror mirror vss 1f
cwire_amplified amplified vss 1f
cwire_coupled coupled vss 1f
cwire_inverted inverted vss 1f
* Output to its pin, 20 um
cwire_out out vss 3f

.ends cml2cmos
