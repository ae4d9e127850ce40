// Frame filler, no logic.
`timescale 1ns/10ps
`celldefine
module sf_fill ();
endmodule
`endcelldefine
