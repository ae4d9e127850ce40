.subckt sf_nand2_4_cmos A B Y VDD VSS
XMPPA Y A VDD VDD sg13_lv_pmos w=3.76u l=0.13u ng=2
XMPPB Y B VDD VDD sg13_lv_pmos w=3.76u l=0.13u ng=2
XMPDA Y A YN VSS sg13_lv_nmos w=3.60u l=0.13u ng=1
XMPDB YN B VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=1
.ends
