// CMOS twin of sf_inv_4 with the same input capacitance.
`timescale 1ns/10ps
`celldefine
module sf_inv_4_cmos (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
