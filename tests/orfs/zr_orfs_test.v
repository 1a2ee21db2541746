// =============================================================================
// zr_orfs_test.v : ZURAD cells beside synthesised logic, for ORFS
// =============================================================================
module zr_orfs_test (
  input            clk,
  input      [7:0] a,
  input      [7:0] b,
  input            p,
  input            q,
  output reg [8:0] sum,
  output reg       d2ra_nand,
  output reg       d2ra_and,
  output reg       tmr_nand,
  output reg       tmr_and,
  output reg       short_out,
  output reg       long_out
);

  // ---- synthesised logic --------------------------------------------------------
  reg [7:0] a_q, b_q;
  reg       p_q, q_q;

  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    p_q <= p;
    q_q <= q;
    sum <= a_q + b_q;
  end

  // ---- D2RA AND-NAND, complements from kit inverters ------------------------------
  wire p_n, q_n, d2ra_y, d2ra_z;

  sg13g2_inv_1 d2ra_inv_b (.A(p_q), .Y(p_n));
  sg13g2_inv_1 d2ra_inv_d (.A(q_q), .Y(q_n));

  zr_d2ra_andnand2_1 d2ra_gate (
    .A(p_q), .B(p_n), .C(q_q), .D(q_n), .Y(d2ra_y), .Z(d2ra_z)
  );

  // ---- TMR triplet, voter and inverter --------------------------------------------
  wire tmr_0, tmr_1, tmr_2, tmr_voted, tmr_inverted;

  zr_nand2_1 tmr_nand_0 (.A(p_q), .B(q_q), .Y(tmr_0));
  zr_nand2_1 tmr_nand_1 (.A(p_q), .B(q_q), .Y(tmr_1));
  zr_nand2_1 tmr_nand_2 (.A(p_q), .B(q_q), .Y(tmr_2));
  zr_maj3_1  tmr_vote   (.A(tmr_0), .B(tmr_1), .C(tmr_2), .X(tmr_voted));
  zr_inv3_1  tmr_inv    (.A(tmr_voted), .Y(tmr_inverted));

  // ---- filters on the adder's top bits --------------------------------------------
  wire short_clean, long_clean;

  zr_filter_short_1 filter_short (.A(sum[7]), .X(short_clean));
  zr_filter_long_1  filter_long  (.A(sum[8]), .X(long_clean));

  always @(posedge clk) begin
    d2ra_nand <= d2ra_y;
    d2ra_and  <= d2ra_z;
    tmr_nand  <= tmr_voted;
    tmr_and   <= tmr_inverted;
    short_out <= short_clean;
    long_out  <= long_clean;
  end

endmodule
