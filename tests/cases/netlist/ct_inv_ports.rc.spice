* ct_inv_ports.rc.spice - ct_inv extraction with the output port first
.subckt ct_inv Y A VGND VNB VPB VPWR
X0 VGND A.t0 Y.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X1 VPWR A.t1 Y.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 140.2
R1 A A.t1 212.1
C0 A Y 0.06f
.ends
