.subckt sf_dfrbp_4_cmos CLK D RESET_B Q Q_N VDD VSS
XCN_N cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCN_P cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XCP_N cp cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCP_P cp cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDI_N dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDI_P dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XTM_N m1 cn dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTM_P m1 cp dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIM_N m2 m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIM_P m2 m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XKM_NB kmb m2 kmr VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_NC kmr RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_NA m1 cp kmb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_PA kmp m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PB kmp RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PC m1 cn kmp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XTS_N sb cp m1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTS_P sb cn m1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIS_N sl sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIS_P sl sb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XKS_NB ksb sl ksr VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_NC ksr RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_NA sb cn ksb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_PA ksp sl VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKS_PB ksp RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKS_PC sb cp ksp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XSB_N sd sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSB_P sd sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQN_N Q_N sd VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XQN_P Q_N sd VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XSS_N S sd VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XSS_P S sd VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMPP Q S VDD VDD sg13_lv_pmos w=21.60u l=0.13u ng=5
XMPD Q S VSS VSS sg13_lv_nmos w=14.40u l=0.13u ng=4
.ends
