* tt parameters, one level deep
.param corner_scale = 1.0
.include "level2/deep_tt.spice"
