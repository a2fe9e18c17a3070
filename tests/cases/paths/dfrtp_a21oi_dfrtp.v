// ---------------------------------------------------------------------------
// dfrtp_a21oi_dfrtp.v - CLK to Q of dfrtp_4, three a21oi_2, D of dfrtp_4
// ---------------------------------------------------------------------------
module dfrtp_a21oi_dfrtp (clk, d, reset_b, hold_0, hold_1);
  input clk;
  input d;
  input reset_b;
  input hold_0;
  input hold_1;
  wire n1, n2, n3, n4;

  // Launching and capturing flops share the clock and the released clear
  sky130_fd_sc_hd__dfrtp_4 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(n1));

  // Y = !((A1 & A2) | B1)
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(n1),     .A2(hold_1), .B1(hold_0), .Y(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(hold_1), .A2(n2),     .B1(hold_0), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(hold_0), .A2(hold_0), .B1(n3),     .Y(n4));

  sky130_fd_sc_hd__dfrtp_4 u5 (.CLK(clk), .D(n4), .RESET_B(reset_b), .Q());
endmodule
