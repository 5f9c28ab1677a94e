* CML divide-by-2
.subckt div2_cml inp inn outp outn ibias vddd vss

* Input coupling
* 216 fF against the clock gates passes 80 to 85 % of the tank swing and shows the tank
* 39 to 42 fF a side.
xcouple_p inp clock_p cap_cmim w=12u l=12u
xcouple_n inn clock_n cap_cmim w=12u l=12u

* Clock bias
* The diode sets the clock gates' common mode, so each 12 um clock device mirrors about 340 uA.
* At 29 uA/um the overdrive is low enough that 0.1 V at the gates still steers most of it.
xdiode ibias ibias vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
* 10.6 kohm feeds, which with the gates add about 4 % to the coil's loss
xfeed_p clock_p ibias vss rppd w=0.5u l=20u b=0
xfeed_n clock_n ibias vss rppd w=0.5u l=20u b=0
* 150 fF holds the bias node against clock feedthrough
xdecouple ibias vss cap_cmim w=10u l=10u

* Master latch, tracks while clock_p is high
* There is no tail. Each clock device's source is at vss, which leaves its drain near 0.19 V
* in the slow corner. 12 um is as wide as the input capacitance allows.
xmaster_clock_track master_track clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmaster_clock_hold master_hold clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6
* 1.6 kohm loads give 0.4 V of swing a side and a free-running output near 3.6 GHz in the slow corner
xmaster_load_p vddd master_p vss rppd w=1u l=6u b=0
xmaster_load_n vddd master_n vss rppd w=1u l=6u b=0
* Track pair, 9 um so that its gate-source drop leaves the clock devices' drains their 0.19 V
xmaster_track_p master_n outn master_track vss sg13_lv_nmos w=9u l=0.13u ng=6
xmaster_track_n master_p outp master_track vss sg13_lv_nmos w=9u l=0.13u ng=6
* Hold pair. At 3 um the latch is no longer bistable, and the ring then free-runs as a
* small-signal oscillator near 5 GHz that a 0.1 V clock cannot pull in.
xmaster_hold_p master_n master_p master_hold vss sg13_lv_nmos w=5u l=0.13u ng=2
xmaster_hold_n master_p master_n master_hold vss sg13_lv_nmos w=5u l=0.13u ng=2

* Slave latch, tracks while clock_n is high
xslave_clock_track slave_track clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xslave_clock_hold slave_hold clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xslave_load_p vddd outp vss rppd w=1u l=6u b=0
xslave_load_n vddd outn vss rppd w=1u l=6u b=0
xslave_track_p outn master_p slave_track vss sg13_lv_nmos w=9u l=0.13u ng=6
xslave_track_n outp master_n slave_track vss sg13_lv_nmos w=9u l=0.13u ng=6
xslave_hold_p outn outp slave_hold vss sg13_lv_nmos w=5u l=0.13u ng=2
xslave_hold_n outp outn slave_hold vss sg13_lv_nmos w=5u l=0.13u ng=2

* Estimated wiring
* Coupling capacitor plates and their feeds, 10 to 20 um of 1 um metal a net
cwire_inp inp vss 2f
cwire_inn inn vss 2f
cwire_clock_p clock_p vss 3f
cwire_clock_n clock_n vss 3f
* The master outputs cross over the slave, so one route is longer. The imbalance also lets a
* simulation leave the symmetric state, which a perfectly matched netlist can hold for ever.
cwire_master_p master_p vss 3f
cwire_master_n master_n vss 4f
cwire_outp outp vss 3f
cwire_outn outn vss 3f
cwire_master_track master_track vss 2f
cwire_master_hold master_hold vss 2f
cwire_slave_track slave_track vss 2f
cwire_slave_hold slave_hold vss 2f

.ends div2_cml
