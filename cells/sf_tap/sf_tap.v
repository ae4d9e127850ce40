// Well and substrate ties, no logic.
`timescale 1ns/10ps
`celldefine
module sf_tap ();
endmodule
`endcelldefine
