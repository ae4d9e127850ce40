* sf_row_dfrbp_4_cmos: written by `sfcells build` (crates/sfcells/src/rows.rs) from the cell schematics
.subckt sf_row_dfrbp_4_cmos CLK_1 D_1 RESET_B_1 Q_1 Q_N_1 CLK_2 D_2 RESET_B_2 Q_2 Q_N_2 CLK_3 D_3 RESET_B_3 Q_3 Q_N_3 CLK_4 D_4 RESET_B_4 Q_4 Q_N_4 VDD VSS
x0 VDD VSS sf_fill
x1 CLK_1 D_1 RESET_B_1 Q_1 Q_N_1 VDD VSS sf_dfrbp_4_cmos
x2 CLK_2 D_2 RESET_B_2 Q_2 Q_N_2 VDD VSS sf_dfrbp_4_cmos
x3 CLK_3 D_3 RESET_B_3 Q_3 Q_N_3 VDD VSS sf_dfrbp_4_cmos
x4 CLK_4 D_4 RESET_B_4 Q_4 Q_N_4 VDD VSS sf_dfrbp_4_cmos
x5 VDD VSS sf_fill
.ends
