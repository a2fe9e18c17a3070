* nested.spice - ct_small runs into the next .subckt without its .ends
.subckt ct_small A B VGND VNB VPB VPWR Y
X0 Y A a_2# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_2# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.subckt ct_buffer A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
