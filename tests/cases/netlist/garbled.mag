magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 314 582
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 276
string LEFclass CORE
<< end >>
