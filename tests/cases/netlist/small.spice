* small.spice - two small cells for the subckt reader tests
* ct_buffer comes first so that the reader must pass over it.

.subckt ct_buffer A VGND VNB VPB VPWR X
X0 VGND A a_1# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR A a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 X a_1# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X a_1# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* ct_small: ports split over a continuation line, a transistor written as
* an M line, a transistor whose parameters continue, a diode instance,
* resistors and capacitors with a Magic "floating" remark.
.subckt ct_small A B VGND VNB
+ VPB VPWR Y
X0 Y.t0 A a_2# VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.98
+ as=0.07 ps=0.86 w=0.65 l=0.15
X1 a_2# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
M2 Y.t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y.t1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64
R0 Y Y.t0 25.8
R1 Y Y.t1 26.6
C0 A B 0.05f
C1 Y.t0 VNB 0.018f $ **FLOATING
C2 Y VNB 0.2f
.ends ct_small
