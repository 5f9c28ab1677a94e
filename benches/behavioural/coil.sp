* Behavioural coil
.subckt coil_behavioural outp outn ct

* Tie the tank to its centre tap for DC only, because the behavioural
* oscillator sets its own frequency and swing.
rdc_p outp ct 10k
rdc_n outn ct 10k
.ends coil_behavioural
