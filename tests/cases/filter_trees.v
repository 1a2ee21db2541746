// =============================================================================
// filter_trees.v : short and long filter trees side by side
// =============================================================================
module filter_trees (
  input  in0, input in1, input in2, input in3,
  input  in4, input in5, input in6, input in7,
  output short_y, output short_z,
  output long_y,  output long_z
);

  zr_tree_filter_short short (
    .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5), .in6(in6), .in7(in7),
    .y(short_y), .z(short_z)
  );

  zr_tree_filter_long long (
    .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5), .in6(in6), .in7(in7),
    .y(long_y), .z(long_z)
  );

endmodule
