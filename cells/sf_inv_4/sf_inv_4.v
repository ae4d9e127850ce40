// Inverter with an NCMOS output stage for long IO-side nets.
`timescale 1ns/10ps
`celldefine
module sf_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
