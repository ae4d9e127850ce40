.subckt sf_dfrbp_4_cmos CLK D RESET_B Q Q_N VDD VSS
XCN_N cn CLK VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2
XCN_P cn CLK VDD VDD sg13_lv_pmos w=4.44u l=0.13u ng=2
XCP_N cp cn VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2
XCP_P cp cn VDD VDD sg13_lv_pmos w=4.44u l=0.13u ng=2
XDI_NB dia RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDI_NA dn D dia VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDI_PB dn RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XDI_PA dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XTM_N m1 cn dn VSS sg13_lv_nmos w=1.86u l=0.13u ng=2
XTM_P m1 cp dn VDD sg13_lv_pmos w=2.79u l=0.13u ng=2
XKM_NA m1 cp kmb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_NB kmb m2 kmr VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_NC kmr RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_PC m1 cn kmp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PA kmp m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PB kmp RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIM_N m2 m1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2
XIM_P m2 m1 VDD VDD sg13_lv_pmos w=4.44u l=0.13u ng=2
XTS_N sb cp m2 VSS sg13_lv_nmos w=1.86u l=0.13u ng=2
XTS_P sb cn m2 VDD sg13_lv_pmos w=2.79u l=0.13u ng=2
XKS_NA sb cn ksb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_NB ksb sl VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_PA sb cp ksp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKS_PB ksp sl VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIS_NB isa RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIS_NA sl sb isa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIS_PB sl RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIS_PA sl sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XSS_N S sb VSS VSS sg13_lv_nmos w=3.72u l=0.13u ng=3
XSS_P S sb VDD VDD sg13_lv_pmos w=5.58u l=0.13u ng=3
XQN_N Q_N sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XQN_P Q_N sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMPP Q S VDD VDD sg13_lv_pmos w=32.41u l=0.13u ng=7
XMPD Q S VSS VSS sg13_lv_nmos w=18.00u l=0.13u ng=5
.ends
