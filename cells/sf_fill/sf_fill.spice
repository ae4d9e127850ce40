.subckt sf_fill VDD VSS
.ends
