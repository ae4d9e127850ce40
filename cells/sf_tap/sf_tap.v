// Well and substrate ties, no logic.
module sf_tap ();
endmodule
