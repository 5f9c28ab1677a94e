* div16_tspc stub
.subckt div16_tspc in out vddd vss
.ends div16_tspc
