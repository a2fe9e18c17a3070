* cache key case: a deck reaching a .lib section and an include
.lib "models/corners.lib" tt
.include "cell.spice"
.end
