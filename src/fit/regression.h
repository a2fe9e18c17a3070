// ---------------------------------------------------------------------------
// regression.h - delay against load by least squares
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

#include "core/types.h"

namespace ct {

// delay = intercept_ns + slope_kohm * load_pf, since ns per pF is kohm
struct LoadDelayLine {
  double intercept_ns = 0;
  double slope_kohm = 0;
  double r_squared = 0;
  std::vector<double> residuals_ns;  // measured minus fitted, in load order
};

// Least-squares line through (load, delay). Throws ct::Error on fewer than
// two points, lists of different length, a value that is not finite, or
// loads that are all equal. Equal delays give r_squared 1.
LoadDelayLine fit_load_delay_line(const std::vector<double>& loads_pf, const std::vector<double>& delays_ns);

// One line per index_1 row, fitted over index_2. Throws on values that do
// not fill the table or on fewer than two loads.
std::vector<LoadDelayLine> fit_table_rows(const Table2D& table);

// Intercept and slope taken linearly in slew between the rows that bracket
// slew_ns, and beyond either end along the first or last interval, as the
// bilinear lookup extrapolates; then evaluated at load_pf. Throws when rows
// and index_1 differ in size or index_1 has fewer than two entries.
double regression_delay_ns(const Table2D& table, const std::vector<LoadDelayLine>& rows, double slew_ns,
                           double load_pf);

}  // namespace ct
