* ---------------------------------------------------------------------------
* ct_cap_pin.spice - made-up cell whose input is a plain capacitor
* ---------------------------------------------------------------------------
* Pin A carries 2.00 fF to VGND and nothing else, so the input-capacitance
* deck must find 2.00 fF on both edges. Y is held low by a resistor.

.subckt ct_cap_pin A VGND VNB VPB VPWR Y
C1 A VGND 2f
R1 Y VGND 10k
.ends
