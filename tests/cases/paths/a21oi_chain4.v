// ---------------------------------------------------------------------------
// a21oi_chain4.v - four a21oi_2, entered by A1, A2, B1 and B1
// ---------------------------------------------------------------------------
module a21oi_chain4 (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire n1, n2, n3;

  // Y = !((A1 & A2) | B1)
  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a),      .A2(hold_1), .B1(hold_0), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(hold_1), .A2(n1),     .B1(hold_0), .Y(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(hold_0), .A2(hold_0), .B1(n2),     .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(hold_1), .A2(hold_0), .B1(n3),     .Y(y));
endmodule
