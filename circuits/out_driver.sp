* out_driver stub
.subckt out_driver inp inn outp outn ibias vddd vss
.ends out_driver
