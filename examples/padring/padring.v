// A pad ring with sfcells on the core side of its pads and a little core logic.
module padring (
  input  in_s0,
  input  in_s1,
  input  in_s2,
  input  in_w1,
  input  in_w2,
  input  in_n1,
  input  in_n2,
  input  in_e1,
  input  in_e2,
  output out_s5
);

  wire a_s0, a_s1, a_s2, a_s3, a_w1, a_w2, a_n1, a_n2, a_e1, a_e2;
  wire y_s0, y_s1, y_s2, y_s3, y_w1, y_w2, y_n1, y_n2, y_e1, y_e2;
  wire n_rx, n_or, n_xor, n_and, n_four, n_out, n_far;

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

  // NORTH SIDE: pads and cells turned
  sg13g2_IOPadIn pad_n1 (.pad(in_n1), .p2c(a_n1));
  sg13g2_IOPadIn pad_n2 (.pad(in_n2), .p2c(a_n2));

  sf_inv_4      cell_n1 (.A(a_n1), .Y(y_n1));
  sf_nand2_4    cell_n2 (.A(a_n2), .B(n_rx), .Y(y_n2));

  // EAST SIDE: pads and cells rotated
  sg13g2_IOPadIn pad_e1 (.pad(in_e1), .p2c(a_e1));
  sg13g2_IOPadIn pad_e2 (.pad(in_e2), .p2c(a_e2));

  sf_inv_4        cell_e1 (.A(a_e1), .Y(y_e1));
  sf_nand2_4_cmos cell_e2 (.A(a_e2), .B(n_rx), .Y(y_e2));

  // CORE
  sg13g2_inv_1   core_rx   (.A(a_s0), .Y(n_rx));
  sg13g2_nand2_1 core_nand (.A(y_s0), .B(y_s1), .Y(a_s3));
  sg13g2_nor2_1  core_nor  (.A(y_s2), .B(y_w1), .Y(n_or));
  sg13g2_xor2_1  core_xor  (.A(n_or), .B(y_w2), .X(n_xor));
  sg13g2_and2_1  core_and  (.A(n_xor), .B(y_s3), .X(n_and));
  sg13g2_nand4_1 core_four (.A(y_n1), .B(y_n2), .C(y_e1), .D(y_e2), .Y(n_four));
  sg13g2_or3_1   core_out  (.A(n_and), .B(n_rx), .C(n_four), .X(n_out));
  sg13g2_inv_1   core_far  (.A(y_w1), .Y(n_far));  // across the core, for the antenna check

endmodule
