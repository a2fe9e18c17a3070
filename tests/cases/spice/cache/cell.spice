* cell netlist of the cache key case
.subckt cell A Y
R1 A Y 1k
.ends
