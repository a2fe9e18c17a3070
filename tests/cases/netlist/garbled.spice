* garbled.spice - ct_small whose .subckt line holds a stray token
.subckt ct_small A B (VGND) VNB VPB VPWR Y
X0 Y A a_2# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_2# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
