// Frame cell without a timescale.
module sf_blank ();
endmodule
