* ct_inv_fewer.rc.spice - ct_inv extraction that lost its pull-up
.subckt ct_inv A VGND VNB VPB VPWR Y
X0 VGND A.t0 Y.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
R0 A A.t0 140.2
R2 Y Y.t0 25.8
C0 A Y 0.06f
.ends
