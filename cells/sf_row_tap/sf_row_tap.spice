* sf_row_tap: written by `sfcells build` (crates/sfcells/src/rows.rs) from the cell schematics
.subckt sf_row_tap VDD VSS
x0 VDD VSS sf_fill
x1 VDD VSS sf_tap
x2 VDD VSS sf_tap
x3 VDD VSS sf_tap
x4 VDD VSS sf_tap
x5 VDD VSS sf_fill
.ends
