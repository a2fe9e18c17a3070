* cache key case: a .lib section that does not exist
.lib "models/corners.lib" nokit
.end
