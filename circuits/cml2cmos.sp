* cml2cmos stub
.subckt cml2cmos inp inn out vddd vss
.ends cml2cmos
