* session load_delay_A_Y
VIN in 0 pwl(0 0 0.1n 0 0.2n 1.8)
R1 in out 1k
C1 out 0 10f
.control
foreach load_pf 0.01 0.02 0.03 0.04
  alter C1 = $load_pf * 1e-12
  tran 1p 1n
  meas tran delay TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 RISE=1
  echo CT load_pf=$load_pf delay_ns=$&delay
  destroy all
end
.endc
.end
