// Two-input NAND with an NCMOS output stage for long IO-side nets.
`timescale 1ns/10ps
`celldefine
module sf_nand2_4 (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
