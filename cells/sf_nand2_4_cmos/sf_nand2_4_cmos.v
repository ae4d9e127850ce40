// CMOS twin of sf_nand2_4 with the same input capacitance on each input.
`timescale 1ns/10ps
`celldefine
module sf_nand2_4_cmos (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
