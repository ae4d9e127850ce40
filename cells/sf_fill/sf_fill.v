// Frame filler, no logic.
module sf_fill ();
endmodule
