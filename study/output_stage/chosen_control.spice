.subckt sf_inv_4 A Y VDD VSS
XMPP Y H VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=6
XMPD Y A VSS VSS sg13_lv_nmos w=4.04u l=0.13u ng=4
XMPRE G A VDD VDD sg13_lv_pmos w=1.54u l=0.13u ng=2
XNPRE G A VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XMPH H G VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
XNH H G VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends
