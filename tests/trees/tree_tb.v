// =============================================================================
// tree_tb.v : every input vector of one AND-NAND tree
// =============================================================================
`timescale 1ns/1ps

module tree_tb;

  // The slowest tree (filter_long) settles in about 2.6 ns through its three
  // levels, so each vector is held well past that.
  localparam real SETTLE_NS   = 10.0;
  localparam      PRINT_LIMIT = 16;

  reg  [7:0] in;
  reg  [7:0] inb;
  wire       y;
  wire       z;

  reg  [7:0] a;
  reg  [7:0] ab;
  integer    vector;
  integer    pair;
  integer    level;
  integer    checked;
  integer    wrong;

  // ---- tree under test ----
  // The runner defines TREE, TREE_NAME and, for the D2RA tree, DUAL_RAIL.
`ifdef DUAL_RAIL
  `TREE dut (
    .in0(in[0]), .inb0(inb[0]), .in1(in[1]), .inb1(inb[1]),
    .in2(in[2]), .inb2(inb[2]), .in3(in[3]), .inb3(inb[3]),
    .in4(in[4]), .inb4(inb[4]), .in5(in[5]), .inb5(inb[5]),
    .in6(in[6]), .inb6(inb[6]), .in7(in[7]), .inb7(inb[7]),
    .y(y), .z(z)
  );
`else
  `TREE dut (
    .in0(in[0]), .in1(in[1]), .in2(in[2]), .in3(in[3]),
    .in4(in[4]), .in5(in[5]), .in6(in[6]), .in7(in[7]),
    .y(y), .z(z)
  );
`endif

  // ---- stimulus ----
  // Each input goes through a kit inverter, so the ports take the complement
  // of the tree inputs a and ab.
  task apply;
    begin
      in  = ~a;
      inb = ~ab;
      #(SETTLE_NS);
      checked = checked + 1;
    end
  endtask

  initial begin
    checked = 0;
    wrong   = 0;

    // ---- legal vectors ----
    for (vector = 0; vector < 256; vector = vector + 1) begin
      a  = vector;
      ab = ~a;
      apply;
      if (y !== ~&a || z !== &a) begin
        wrong = wrong + 1;
        if (wrong <= PRINT_LIMIT)
          $display("%s: wrong output at vector a7..a0 = %b: y=%b z=%b, expected y=%b z=%b",
                   `TREE_NAME, a, y, z, ~&a, &a);
      end
    end

`ifdef DUAL_RAIL
    // ---- one broken input pair ----
    // One pair is held at 00 or 11 while the other seven inputs take all 128
    // legal vectors, and the root must give an equal pair.
    for (pair = 0; pair < 8; pair = pair + 1)
      for (level = 0; level < 2; level = level + 1)
        for (vector = 0; vector < 128; vector = vector + 1) begin
          a        = ((vector >> pair) << (pair + 1)) | (vector & ((1 << pair) - 1));
          a[pair]  = level;
          ab       = ~a;
          ab[pair] = level;
          apply;
          if (y !== z || ^{y, z} === 1'bx) begin
            wrong = wrong + 1;
            if (wrong <= PRINT_LIMIT)
              $display("%s: unequal pair with input %0d broken at %0d%0d, vector a7..a0 = %b: y=%b z=%b",
                       `TREE_NAME, pair, level, level, a, y, z);
          end
        end
`endif

    // ---- verdict ----
    if (wrong != 0)
      $fatal(1, "%s: %0d of %0d vectors wrong", `TREE_NAME, wrong, checked);
    $display("%s: %0d vectors checked, none wrong", `TREE_NAME, checked);
    $finish;
  end

endmodule
