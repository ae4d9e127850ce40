* sf_row_fill: written by `sfcells build` (crates/sfcells/src/rows.rs) from the cell schematics
.subckt sf_row_fill VDD VSS
x0 VDD VSS sf_fill
x1 VDD VSS sf_fill
x2 VDD VSS sf_fill
x3 VDD VSS sf_fill
x4 VDD VSS sf_fill
x5 VDD VSS sf_fill
.ends
