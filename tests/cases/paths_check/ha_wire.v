// ---------------------------------------------------------------------------
// ha_wire.v - made-up three-stage path with an open half-adder carry
// ---------------------------------------------------------------------------
module ha_wire (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire n1, n2;

  // n1 carries the wire of the test
  test_a21oi u1 (.A1(a),      .A2(hold_1), .B1(hold_0), .Y(n1));
  test_ha    u2 (.A(n1),      .B(hold_0),  .COUT(),     .SUM(n2));
  test_a21oi u3 (.A1(hold_0), .A2(hold_1), .B1(n2),     .Y(y));
endmodule
