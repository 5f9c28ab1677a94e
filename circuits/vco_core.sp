* vco_core stub
.subckt vco_core outp outn vctrl band0 band1 band2 ibias vdda vss
.ends vco_core
