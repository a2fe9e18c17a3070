* ct_inv_narrower.rc.spice - ct_inv.rc.spice with w of X0 changed from 0.65 to 0.6
.subckt ct_inv A VGND VNB VPB VPWR Y
X0 VGND A.t0 Y.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.6 l=0.15
X1 VPWR A.t1 Y.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 140.2
R1 A A.t1 212.1
R2 Y Y.t0 25.8
R3 Y Y.t1 26.6
C0 A Y 0.06f
C1 Y VNB 0.12f
C2 A.t0 VNB 0.03f $ **FLOATING
.ends
