// ---------------------------------------------------------------------------
// flop_chain.v - made-up path from dfrtp_4 through two a21oi_2 to dfrtp_4
// ---------------------------------------------------------------------------
module flop_chain (clk, d, reset_b, hold_0, hold_1);
  input clk;
  input d;
  input reset_b;
  input hold_0;
  input hold_1;
  wire n1, n2, n3;

  sky130_fd_sc_hd__dfrtp_4 u1 (.CLK(clk),    .D(d),      .RESET_B(reset_b), .Q(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(n1),      .A2(hold_1), .B1(hold_0),      .Y(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(hold_1),  .A2(n2),     .B1(hold_0),      .Y(n3));
  sky130_fd_sc_hd__dfrtp_4 u4 (.CLK(clk),    .D(n3),      .RESET_B(hold_1),  .Q());
endmodule
