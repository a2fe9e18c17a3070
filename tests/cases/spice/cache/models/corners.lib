* corner sections of the cache key case
.lib tt
.include "level1/params_tt.spice"
.endl tt

.lib ss
.include "level1/params_ss.spice"
.endl ss
