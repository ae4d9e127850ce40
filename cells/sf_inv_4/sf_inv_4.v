// Inverter with an NCMOS output stage for long IO-side nets.
`timescale 1ns/1ps
module sf_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
