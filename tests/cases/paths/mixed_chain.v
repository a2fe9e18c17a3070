// ---------------------------------------------------------------------------
// mixed_chain.v - a21oi_2, mux2_8 select, fa_1 carry, a21oi_2
// ---------------------------------------------------------------------------
module mixed_chain (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire n1, n2, n3;

  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a),      .A2(hold_1), .B1(hold_0), .Y(n1));
  sky130_fd_sc_hd__mux2_8  u2 (.A0(hold_1), .A1(hold_0), .S(n1),      .X(n2));
  sky130_fd_sc_hd__fa_1    u3 (.A(hold_1),  .B(n2),      .CIN(hold_0), .COUT(n3), .SUM());
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(hold_0), .A2(hold_1), .B1(n3),     .Y(y));
endmodule
