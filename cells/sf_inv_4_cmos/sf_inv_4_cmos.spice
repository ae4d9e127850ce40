.subckt sf_inv_4_cmos A Y VDD VSS
XMPP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=2
XMPD Y A VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=1
.ends
