.subckt sf_inv_4 A Y VDD VSS
XMPRE G A VDD VDD sg13_lv_pmos w=1.37u l=0.13u ng=1
XNPRE G A VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
XMPU VDD G Y VSS sg13_lv_nmos w=16.00u l=0.13u ng=16
XMPP Y A VDD VDD sg13_lv_pmos w=2.76u l=0.13u ng=3
XMPD Y A VSS VSS sg13_lv_nmos w=2.64u l=0.13u ng=3
.ends
