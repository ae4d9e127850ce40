.subckt sf_tap VDD VSS
.ends
