* cache key case: an include that does not exist
.include "no_such_file.spice"
.end
