// ---------------------------------------------------------------------------
// mux2_chain4.v - four mux2_8, through A0, A1 and S twice
// ---------------------------------------------------------------------------
module mux2_chain4 (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire n1, n2, n3;

  // X = S ? A1 : A0
  sky130_fd_sc_hd__mux2_8 u1 (.A0(a),      .A1(hold_1), .S(hold_0), .X(n1));
  sky130_fd_sc_hd__mux2_8 u2 (.A0(hold_0), .A1(n1),     .S(hold_1), .X(n2));
  sky130_fd_sc_hd__mux2_8 u3 (.A0(hold_0), .A1(hold_1), .S(n2),     .X(n3));
  sky130_fd_sc_hd__mux2_8 u4 (.A0(hold_1), .A1(hold_0), .S(n3),     .X(y));
endmodule
