// =============================================================================
// filter_chain.v : short and long filter on one path
// =============================================================================
module filter_chain (a, y);
  input  a;
  output y;
  wire   n1, n2, n3;

  sg13g2_nand2_1    u0 (.A(a),  .B(a), .Y(n1));
  zr_filter_short_1 f0 (.A(n1), .X(n2));
  sg13g2_inv_1      u1 (.A(n2), .Y(n3));
  zr_filter_long_1  f1 (.A(n3), .X(y));
endmodule
