.subckt sf_inv_4 A Y VDD VSS
XMPP Y H VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=2
XMPD Y A VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1
XMPRE G A VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2
XNPRE G A VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMPH H G VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XNH H G VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMPU VDD G Y VSS sg13_lv_nmos w=4.00u l=0.13u ng=1
.ends
