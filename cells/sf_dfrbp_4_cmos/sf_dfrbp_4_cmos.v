// D flip-flop with active-low reset and a CMOS Q output, the twin of sf_dfrbp_4.
`timescale 1ns/10ps
`celldefine
module sf_dfrbp_4_cmos (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
  assign Q_N = ~state;
endmodule
`endcelldefine
