// ---------------------------------------------------------------------------
// bilinear.h - table lookup in slew and load
// ---------------------------------------------------------------------------
#pragma once

#include "core/types.h"

namespace ct {

// Bilinear interpolation in (index_1, index_2) as OpenSTA's table lookup
// applies it: inside the grid between the four surrounding entries, and
// beyond either end along the first or last interval. A table with fewer
// than two entries on an axis, or with values that don't fill it, throws.
double bilinear_ns(const Table2D& table, double index_1_value, double index_2_value);

}  // namespace ct
