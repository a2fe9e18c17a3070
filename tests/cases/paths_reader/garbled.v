// garbled.v - chain2_a21oi_2.v with the closing parenthesis of .A2 on u2 deleted
module chain2 (a, hi, lo, y);
  input a, hi, lo;
  output y;
  wire n1;

  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1(lo), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(hi), .A2(n1, .B1(lo), .Y(y));
endmodule
