// Written by celltiming paths --write-spef from paths.toml (path a21oi_wire); the wire of the path's deck is the same ladder
*SPEF "IEEE 1481-1998"
*DESIGN "a21oi_wire"
*DATE "not dated"
*VENDOR "ironclad_celltiming"
*PROGRAM "celltiming"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 25
*CONN
*I u1:Y O *D sky130_fd_sc_hd__a21oi_2
*I u2:A1 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 u1:Y 3.125
2 n1:1 6.25
3 n1:2 6.25
4 n1:3 6.25
5 u2:A1 3.125
*RES
1 u1:Y n1:1 62.5
2 n1:1 n1:2 62.5
3 n1:2 n1:3 62.5
4 n1:3 u2:A1 62.5
*END
