* ct_rc_inv.spice - made-up inverters whose output is a plain RC
* A smooth controlled source switches n1 between the rails at half vdd; the
* output follows through R, so with the deck's CLOAD of 0.01 pF the time
* constant is 0.8 ns (ct_rc_inv_0p8ns) or 10 ns (ct_rc_inv_10ns).

.subckt ct_rc_inv_0p8ns A VGND VNB VPB VPWR Y
B1 n1 VGND V = V(VPWR,VGND) / (1 + exp((V(A,VGND) - V(VPWR,VGND)/2) / 0.02))
R1 n1 Y 80k
.ends

.subckt ct_rc_inv_10ns A VGND VNB VPB VPWR Y
B1 n1 VGND V = V(VPWR,VGND) / (1 + exp((V(A,VGND) - V(VPWR,VGND)/2) / 0.02))
R1 n1 Y 1meg
.ends
