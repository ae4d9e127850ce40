.subckt sf_nand2_4 A B Y VDD VSS
XMPP Y H VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=2
XMPDA Y A YN VSS sg13_lv_nmos w=3.84u l=0.13u ng=1
XMPDB YN B VSS VSS sg13_lv_nmos w=3.84u l=0.13u ng=1
XMPREA G A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMPREB G B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XNPREA G A GN VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XNPREB GN B VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPH H G VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XNH H G VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends
