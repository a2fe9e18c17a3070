* session case: an instance of a subckt that does not exist
VIN in 0 pwl(0 0 0.1n 0 0.2n 1.8)
X1 in out no_such_cell
C1 out 0 10f
.control
tran 1p 1n
echo CT load_pf=0.01 delay_ns=0.01
.endc
.end
