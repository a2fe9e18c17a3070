* ct_flop.spice - made-up flops whose output is a plain RC
* Switches make a master-slave pair: the master node follows D while CLK is
* below half vdd, the slave node follows a buffered copy of the master while
* CLK is above it (no charge is shared), and RESET_B below half vdd pulls the
* slave to ground. Every switch acts at
* 0.9 V, half of a 1.8 V supply, so it closes at its control's 50% crossing.
* A smooth controlled source copies the slave to n1, and the output follows
* through R: with the deck's CLOAD of 0.01 pF the time constant is 0.8 ns.
* ct_flop_no_clear has no reset switch, so its output never clears.

.subckt ct_flop CLK D RESET_B VGND VNB VPB VPWR Q
S1 D master VGND CLK ct_closed_low
E1 copy VGND master VGND 1
S2 copy slave CLK VGND ct_closed_high
S3 slave VGND VGND RESET_B ct_closed_low
CM master VGND 1f
CS slave VGND 1f
B1 n1 VGND V = V(VPWR,VGND) / (1 + exp(-(V(slave,VGND) - V(VPWR,VGND)/2) / 0.02))
R1 n1 Q 80k
.model ct_closed_high sw vt=0.9 vh=0.001 ron=10 roff=1e12
.model ct_closed_low sw vt=-0.9 vh=0.001 ron=10 roff=1e12
.ends

.subckt ct_flop_no_clear CLK D RESET_B VGND VNB VPB VPWR Q
S1 D master VGND CLK ct_closed_low
E1 copy VGND master VGND 1
S2 copy slave CLK VGND ct_closed_high
CM master VGND 1f
CS slave VGND 1f
CR RESET_B VGND 1f
B1 n1 VGND V = V(VPWR,VGND) / (1 + exp(-(V(slave,VGND) - V(VPWR,VGND)/2) / 0.02))
R1 n1 Q 80k
.model ct_closed_high sw vt=0.9 vh=0.001 ron=10 roff=1e12
.model ct_closed_low sw vt=-0.9 vh=0.001 ron=10 roff=1e12
.ends

* ct_flop_offset adds 0.1 V between the master and its copy, so a data level
* is captured as 1 above 0.8 V, and the setup and hold of a rising data edge
* differ from those of a falling one.
.subckt ct_flop_offset CLK D RESET_B VGND VNB VPB VPWR Q
S1 D master VGND CLK ct_closed_low
B2 copy VGND V = V(master,VGND) + 0.1
S2 copy slave CLK VGND ct_closed_high
S3 slave VGND VGND RESET_B ct_closed_low
CM master VGND 1f
CS slave VGND 1f
B1 n1 VGND V = V(VPWR,VGND) / (1 + exp(-(V(slave,VGND) - V(VPWR,VGND)/2) / 0.02))
R1 n1 Q 80k
.model ct_closed_high sw vt=0.9 vh=0.001 ron=10 roff=1e12
.model ct_closed_low sw vt=-0.9 vh=0.001 ron=10 roff=1e12
.ends

* ct_flop_slow_master charges its master through 700 kohm, a time constant
* of 0.7 ns with CM, and its output stage conducts in proportion to the
* slave's distance from half vdd plus 0.1 V, so CLK to Q keeps falling for
* nanoseconds as the data edge moves earlier while Q still swings rail to
* rail.
.subckt ct_flop_slow_master CLK D RESET_B VGND VNB VPB VPWR Q
R2 D charge 700k
S1 charge master VGND CLK ct_closed_low
E1 copy VGND master VGND 1
S2 copy slave CLK VGND ct_closed_high
S3 slave VGND VGND RESET_B ct_closed_low
CM master VGND 1f
CS slave VGND 1f
B1 n1 VGND V = V(VPWR,VGND) / (1 + exp(-(V(slave,VGND) - V(VPWR,VGND)/2) / 0.02))
BQ n1 Q I = (V(n1,VGND) - V(Q,VGND)) * (abs(V(slave,VGND) - 0.9) + 0.1) / 80k
.model ct_closed_high sw vt=0.9 vh=0.001 ron=10 roff=1e12
.model ct_closed_low sw vt=-0.9 vh=0.001 ron=10 roff=1e12
.ends
