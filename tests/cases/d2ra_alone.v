// =============================================================================
// d2ra_alone.v : one D2RA cell with kit complements, for legalisation
// =============================================================================
module d2ra_alone (a, c, y, z);
  input  a;
  input  c;
  output y;
  output z;
  wire   b, d;

  sg13g2_inv_1       inv_b (.A(a), .Y(b));
  sg13g2_inv_1       inv_d (.A(c), .Y(d));
  zr_d2ra_andnand2_1 gate  (.A(a), .B(b), .C(c), .D(d), .Y(y), .Z(z));
endmodule
