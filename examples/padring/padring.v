// A corner of a pad ring with sfcells on the core side of its pads and a little core logic.
module padring (
  input  in_s0,
  input  in_s1,
  input  in_s2,
  input  in_w1,
  input  in_w2,
  output out_s5
);

  wire a_s0, a_s1, a_s2, a_s3, a_w1, a_w2;
  wire y_s0, y_s1, y_s2, y_s3, y_w1, y_w2;
  wire n_rx, n_or, n_xor, n_and, n_out;

  // SOUTH SIDE: pads upright, cells N and FN
  sg13g2_IOPadIn pad_s0 (.pad(in_s0), .p2c(a_s0));
  sg13g2_IOPadIn pad_s1 (.pad(in_s1), .p2c(a_s1));
  sg13g2_IOPadIn pad_s2 (.pad(in_s2), .p2c(a_s2));
  sg13g2_IOPadVdd pad_s3 ();
  sg13g2_IOPadVss pad_s4 ();
  sg13g2_IOPadOut4mA pad_s5 (.pad(out_s5), .c2p(n_out));

  sf_inv_4      cell_s0 (.A(a_s0), .Y(y_s0));
  sf_inv_4      cell_s1 (.A(a_s1), .Y(y_s1));
  sf_inv_4_cmos cell_s2 (.A(a_s2), .Y(y_s2));
  sf_inv_4      cell_s3 (.A(a_s3), .Y(y_s3));
  sf_tap        cell_s4 ();

  // WEST SIDE: pads and cells rotated
  sg13g2_IOPadIn pad_w1 (.pad(in_w1), .p2c(a_w1));
  sg13g2_IOPadIn pad_w2 (.pad(in_w2), .p2c(a_w2));
  sg13g2_IOPadVdd pad_w3 ();

  sf_inv_4 cell_w1 (.A(a_w1), .Y(y_w1));
  sf_inv_4 cell_w2 (.A(a_w2), .Y(y_w2));
  sf_fill  cell_w3 ();

  // CORE
  sg13g2_inv_1   core_rx   (.A(a_s0), .Y(n_rx));
  sg13g2_nand2_1 core_nand (.A(y_s0), .B(y_s1), .Y(a_s3));
  sg13g2_nor2_1  core_nor  (.A(y_s2), .B(y_w1), .Y(n_or));
  sg13g2_xor2_1  core_xor  (.A(n_or), .B(y_w2), .X(n_xor));
  sg13g2_and2_1  core_and  (.A(n_xor), .B(y_s3), .X(n_and));
  sg13g2_or2_1   core_out  (.A(n_and), .B(n_rx), .X(n_out));

endmodule
