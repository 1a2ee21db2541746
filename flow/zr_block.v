// =============================================================================
// zr_block.v : routed block of the trees and the other row cells
// =============================================================================
// The single-rail trees and the D2RA tree's true rails share in0 to in7. The
// cells that no tree holds take their inputs from the same ports.

module zr_block (
  input  in0,
  input  in1,
  input  in2,
  input  in3,
  input  in4,
  input  in5,
  input  in6,
  input  in7,
  input  inb0,
  input  inb1,
  input  inb2,
  input  inb3,
  input  inb4,
  input  inb5,
  input  inb6,
  input  inb7,
  output kit_y,
  output kit_z,
  output d2ra_y,
  output d2ra_z,
  output tmr_y,
  output tmr_z,
  output filter_short_y,
  output filter_short_z,
  output filter_long_y,
  output filter_long_z,
  output xor_y,
  output xor_z,
  output vote_x
);

  // ---- kit ----
  zr_tree_kit kit (
    .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5),
    .in6(in6), .in7(in7), .y(kit_y), .z(kit_z)
  );

  // ---- D2RA ----
  zr_tree_d2ra d2ra (
    .in0(in0), .inb0(inb0), .in1(in1), .inb1(inb1), .in2(in2), .inb2(inb2),
    .in3(in3), .inb3(inb3), .in4(in4), .inb4(inb4), .in5(in5), .inb5(inb5),
    .in6(in6), .inb6(inb6), .in7(in7), .inb7(inb7), .y(d2ra_y), .z(d2ra_z)
  );

  // ---- TMR ----
  zr_tree_tmr tmr (
    .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5),
    .in6(in6), .in7(in7), .y(tmr_y), .z(tmr_z)
  );

  // ---- short filter ----
  zr_tree_filter_short filter_short (
    .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5),
    .in6(in6), .in7(in7), .y(filter_short_y), .z(filter_short_z)
  );

  // ---- long filter ----
  zr_tree_filter_long filter_long (
    .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5),
    .in6(in6), .in7(in7), .y(filter_long_y), .z(filter_long_z)
  );

  // ---- cells outside the trees ----
  zr_d2ra_xorxnor2_1 xor_gate (
    .A(in0), .B(inb0), .C(in1), .D(inb1), .Y(xor_y), .Z(xor_z)
  );

  zr_maj3_2 voter (
    .A(in5), .B(in6), .C(in7), .X(vote_x)
  );

  // ---- double-height fill ----
  // filler_placement fills single-height gaps only, so the double-height fill
  // is named here and detailed placement puts it in the double-height rows.
  zr_fill_dh_1 fill_dh0 ();
  zr_fill_dh_1 fill_dh1 ();

endmodule
