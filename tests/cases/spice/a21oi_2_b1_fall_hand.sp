* ---------------------------------------------------------------------------
* a21oi_2_b1_fall_hand.sp - hand check of one load-delay point
* ---------------------------------------------------------------------------
* sky130_fd_sc_hd__a21oi_2, B1 fall -> Y rise, A1=0 A2=1, tt, 1.8 V, 25 C
* slew 0.0531329 ns (20%-80%, slew_derate_from_library 1), load 0.0031763 pF
* One transient, written out by hand to compare with decks/load_delay.sp.
* Run: ngspice -b a21oi_2_b1_fall_hand.sp

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

VVPWR VPWR 0 1.8
VVPB VPB 0 1.8
VVGND VGND 0 0
VVNB VNB 0 0
VA1 A1 0 0
VA2 A2 0 1.8

* Full swing 0.0531329 / 0.6 = 0.08855483 ns, starting at 0.2 ns
VB1 B1 0 pwl(0 1.8 0.2n 1.8 0.28855483n 0)

X1 A1 A2 B1 VGND VNB VPB VPWR Y sky130_fd_sc_hd__a21oi_2
CLOAD Y 0 0.0031763p

* Largest step 0.5 ps, the load-delay step rule at this slew:
* min(0.02 x 0.08855483 ns, 0.5 ps)
.tran 0.5p 3n 0 0.5p

.control
run
meas tran cell_rise TRIG v(B1) VAL=0.9 FALL=1 TARG v(Y) VAL=0.9 RISE=1
meas tran rise_transition TRIG v(Y) VAL=0.36 RISE=1 TARG v(Y) VAL=1.44 RISE=1
meas tran settle_v find v(Y) at=2.9n
let cell_rise_ns = cell_rise * 1e9
let rise_transition_ns = rise_transition * 1e9
echo CT slew_ns=0.0531329 load_pf=0.0031763 cell_rise_ns=$&cell_rise_ns rise_transition_ns=$&rise_transition_ns settle_v=$&settle_v
.endc
.end
