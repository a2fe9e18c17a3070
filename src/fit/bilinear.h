// ---------------------------------------------------------------------------
// bilinear.h - table lookup in slew and load
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"

namespace ct {

// Lower entry of the interval that holds value; below the first entry or
// past the last one the end interval is given, so a lookup extends it
std::size_t interval_of(const std::vector<double>& axis, double value);

// Throws ct::Error ("WHO: NAME ...") unless the axis has two entries or more
// and increases
void check_axis(const std::vector<double>& axis, const std::string& who, const std::string& name);

// Bilinear interpolation in (index_1, index_2) as OpenSTA's table lookup
// applies it: inside the grid between the four surrounding entries, and
// beyond either end along the first or last interval. A table with fewer
// than two entries on an axis, or with values that don't fill it, throws.
double bilinear_ns(const Table2D& table, double index_1_value, double index_2_value);

}  // namespace ct
