// ---------------------------------------------------------------------------
// fa_ripple4.v - 4-bit ripple carry of fa_1, CIN to COUT, then SUM
// ---------------------------------------------------------------------------
module fa_ripple4 (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire c1, c2, c3;

  // A != B in every bit, so each carry follows the carry in
  sky130_fd_sc_hd__fa_1 u0 (.A(hold_1), .B(hold_0), .CIN(a),  .COUT(c1), .SUM());
  sky130_fd_sc_hd__fa_1 u1 (.A(hold_0), .B(hold_1), .CIN(c1), .COUT(c2), .SUM());
  sky130_fd_sc_hd__fa_1 u2 (.A(hold_1), .B(hold_0), .CIN(c2), .COUT(c3), .SUM());
  sky130_fd_sc_hd__fa_1 u3 (.A(hold_0), .B(hold_1), .CIN(c3), .COUT(),   .SUM(y));
endmodule
