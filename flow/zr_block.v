// =============================================================================
// zr_block.v : routed block of the ZURAD row cells
// =============================================================================
module zr_block (
  input  a,
  input  b,
  output tmr_nand,
  output tmr_and,
  output filter_nand,
  output filter_and,
  output filter_long_nand,
  output filter_long_and,
  output d2ra_nand,
  output d2ra_and,
  output kit_nand,
  output kit_and
);

  // ---- TMR AND-NAND -----------------------------------------------------------
  wire tmr_a, tmr_b, tmr_nand0, tmr_nand1, tmr_nand2, tmr_voted, tmr_inverted;

  sg13g2_buf_1 tmr_buf_a (.A(a), .X(tmr_a));
  sg13g2_buf_1 tmr_buf_b (.A(b), .X(tmr_b));

  zr_nand2_1 tmr_nand_0 (.A(tmr_a), .B(tmr_b), .Y(tmr_nand0));
  zr_nand2_1 tmr_nand_1 (.A(tmr_a), .B(tmr_b), .Y(tmr_nand1));
  zr_nand2_1 tmr_nand_2 (.A(tmr_a), .B(tmr_b), .Y(tmr_nand2));
  zr_maj3_1  tmr_vote   (.A(tmr_nand0), .B(tmr_nand1), .C(tmr_nand2), .X(tmr_voted));
  zr_inv3_1  tmr_inv    (.A(tmr_voted), .Y(tmr_inverted));

  sg13g2_buf_1 tmr_out_nand (.A(tmr_voted),    .X(tmr_nand));
  sg13g2_buf_1 tmr_out_and  (.A(tmr_inverted), .X(tmr_and));

  // ---- NAND through the short filter ------------------------------------------
  wire filter_a, filter_b, filter_raw, filter_clean, filter_inverted;

  sg13g2_buf_1 filter_buf_a (.A(a), .X(filter_a));
  sg13g2_buf_1 filter_buf_b (.A(b), .X(filter_b));

  zr_nand2_1        filter_gate  (.A(filter_a), .B(filter_b), .Y(filter_raw));
  zr_filter_short_1 filter_delay (.A(filter_raw), .X(filter_clean));
  zr_inv3_1         filter_inv   (.A(filter_clean), .Y(filter_inverted));

  sg13g2_buf_1 filter_out_nand (.A(filter_clean),    .X(filter_nand));
  sg13g2_buf_1 filter_out_and  (.A(filter_inverted), .X(filter_and));

  // ---- NAND through the long filter -------------------------------------------
  wire long_a, long_b, long_raw, long_clean, long_inverted;

  sg13g2_buf_1 long_buf_a (.A(a), .X(long_a));
  sg13g2_buf_1 long_buf_b (.A(b), .X(long_b));

  zr_nand2_1       long_gate  (.A(long_a), .B(long_b), .Y(long_raw));
  zr_filter_long_1 long_delay (.A(long_raw), .X(long_clean));
  zr_inv3_1        long_inv   (.A(long_clean), .Y(long_inverted));

  sg13g2_buf_1 long_out_nand (.A(long_clean),    .X(filter_long_nand));
  sg13g2_buf_1 long_out_and  (.A(long_inverted), .X(filter_long_and));

  // ---- D2RA AND-NAND ----------------------------------------------------------
  wire d2ra_a, d2ra_a_n, d2ra_c, d2ra_c_n, d2ra_y, d2ra_z;

  sg13g2_buf_1 d2ra_buf_a (.A(a), .X(d2ra_a));
  sg13g2_buf_1 d2ra_buf_c (.A(b), .X(d2ra_c));
  sg13g2_inv_1 d2ra_inv_a (.A(d2ra_a), .Y(d2ra_a_n));
  sg13g2_inv_1 d2ra_inv_c (.A(d2ra_c), .Y(d2ra_c_n));

  zr_d2ra_andnand2_1 d2ra_gate (
    .A(d2ra_a), .B(d2ra_a_n), .C(d2ra_c), .D(d2ra_c_n), .Y(d2ra_y), .Z(d2ra_z)
  );

  sg13g2_buf_1 d2ra_out_nand (.A(d2ra_y), .X(d2ra_nand));
  sg13g2_buf_1 d2ra_out_and  (.A(d2ra_z), .X(d2ra_and));

  // ---- kit reference ----------------------------------------------------------
  wire kit_a, kit_b, kit_y, kit_x;

  sg13g2_buf_1 kit_buf_a (.A(a), .X(kit_a));
  sg13g2_buf_1 kit_buf_b (.A(b), .X(kit_b));

  sg13g2_nand2_1 kit_gate_nand (.A(kit_a), .B(kit_b), .Y(kit_y));
  sg13g2_and2_1  kit_gate_and  (.A(kit_a), .B(kit_b), .X(kit_x));

  sg13g2_buf_1 kit_out_nand (.A(kit_y), .X(kit_nand));
  sg13g2_buf_1 kit_out_and  (.A(kit_x), .X(kit_and));

endmodule
