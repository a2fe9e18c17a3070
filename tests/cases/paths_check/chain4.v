// ---------------------------------------------------------------------------
// chain4.v - made-up four-stage path through a buffer
// ---------------------------------------------------------------------------
module chain4 (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire n1, n2, n3;

  test_a21oi u1 (.A1(a),      .A2(hold_1), .B1(hold_0), .Y(n1));
  test_buf   u2 (.A(n1),      .X(n2));
  test_a21oi u3 (.A1(hold_0), .A2(hold_1), .B1(n2),     .Y(n3));
  test_a21oi u4 (.A1(hold_1), .A2(n3),     .B1(hold_0), .Y(y));
endmodule
