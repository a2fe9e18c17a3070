* session case: the deck's own settle check reports an Error line
VIN in 0 pwl(0 0 0.1n 0 0.2n 1.8)
R1 in out 100k
C1 out 0 100f
.control
tran 1p 1n
meas tran settle_v find v(out) at=0.9n
let settle_pct = 100 * abs(settle_v - 1.8) / 1.8
if settle_pct gt 1
  echo Error: out not settled: $&settle_pct % of vdd
end
echo CT load_pf=0.1 delay_ns=1
.endc
.end
