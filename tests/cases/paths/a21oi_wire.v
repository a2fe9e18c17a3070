// ---------------------------------------------------------------------------
// a21oi_wire.v - three a21oi_2 with a routed wire after the first
// ---------------------------------------------------------------------------
module a21oi_wire (a, hold_0, hold_1, y);
  input a;
  input hold_0;
  input hold_1;
  output y;
  wire n1, n2;

  // n1 carries the wire of the SPEF
  sky130_fd_sc_hd__a21oi_2 u1 (.A1(hold_0), .A2(hold_1), .B1(a),      .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(n1),     .A2(hold_1), .B1(hold_0), .Y(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(hold_1), .A2(n2),     .B1(hold_0), .Y(y));
endmodule
