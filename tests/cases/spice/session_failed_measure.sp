* session case: a measure whose target crossing never comes
VIN in 0 pwl(0 0 0.1n 0 0.2n 1.8)
R1 in out 1k
C1 out 0 10f
.control
tran 1p 1n
meas tran delay TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
let delay_ns = delay * 1e9
echo CT load_pf=0.01 delay_ns=$&delay_ns
.endc
.end
