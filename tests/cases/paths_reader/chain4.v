// chain4.v - four-stage path a21oi_2, mux2_8, fa_1, a21oi_2
// Side inputs are the ports hi and lo, which case analysis holds.
module chain4 (a, hi, lo, y);
  input a, hi, lo;
  output y;
  wire n1, n2, n3;

  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1(lo), .Y(n1));
  sky130_fd_sc_hd__mux2_8 u2 (.A0(n1), .A1(lo), .S(lo), .X(n2));
  /* carry out is left open */
  sky130_fd_sc_hd__fa_1 u3 (
    .A(n2),
    .B(lo),
    .CIN(lo),
    .COUT(),
    .SUM(n3)
  );
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(hi), .A2(n3), .B1(lo), .Y(y));
endmodule
