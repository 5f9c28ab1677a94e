* div2_cml stub
.subckt div2_cml inp inn outp outn ibias vddd vss
.ends div2_cml
