* tt model values, two levels deep
.param resistor_scale = 1.0
