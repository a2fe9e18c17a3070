* ss parameters, outside the tt section
.param corner_scale = 1.1
