* sf_row_nand2_4: written by `sfcells build` (crates/sfcells/src/rows.rs) from the cell schematics
.subckt sf_row_nand2_4 A_1 B_1 Y_1 A_2 B_2 Y_2 A_3 B_3 Y_3 A_4 B_4 Y_4 VDD VSS
x0 VDD VSS sf_fill
x1 A_1 B_1 Y_1 VDD VSS sf_nand2_4
x2 A_2 B_2 Y_2 VDD VSS sf_nand2_4
x3 A_3 B_3 Y_3 VDD VSS sf_nand2_4
x4 A_4 B_4 Y_4 VDD VSS sf_nand2_4
x5 VDD VSS sf_fill
.ends
