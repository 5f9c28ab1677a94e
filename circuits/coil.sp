* coil stub
.subckt coil outp outn ct
.ends coil
