// ---------------------------------------------------------------------------
// regression.cpp - delay against load by least squares
// ---------------------------------------------------------------------------
#include "fit/regression.h"

#include <algorithm>
#include <cmath>
#include <string>

#include <Eigen/Dense>

#include "fit/bilinear.h"

namespace ct {

namespace {

bool all_finite(const std::vector<double>& values) {
  return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); });
}

}  // namespace

LoadDelayLine fit_load_delay_line(const std::vector<double>& loads_pf, const std::vector<double>& delays_ns) {
  // Inputs
  const std::size_t count = loads_pf.size();
  if (count != delays_ns.size())
    throw Error("regression: " + std::to_string(count) + " loads against " + std::to_string(delays_ns.size()) +
                " delays");
  if (count < 2) throw Error("regression: a line needs at least two points, got " + std::to_string(count));
  if (!all_finite(loads_pf) || !all_finite(delays_ns)) throw Error("regression: a load or delay is not finite");
  if (std::all_of(loads_pf.begin(), loads_pf.end(), [&](double load) { return load == loads_pf.front(); }))
    throw Error("regression: every load is " + std::to_string(loads_pf.front()) + " pF, so no slope can be fitted");

  LoadDelayLine line;

  // Equal delays are fitted directly as a flat line. SS_tot is then 0 and
  // R^2 is 1 only on exactly zero residuals, which the QR solution misses by
  // rounding.
  if (std::all_of(delays_ns.begin(), delays_ns.end(), [&](double delay) { return delay == delays_ns.front(); })) {
    line.intercept_ns = delays_ns.front();
    line.r_squared = 1;
    line.residuals_ns.assign(count, 0.0);
    return line;
  }

  // Least squares
  Eigen::MatrixXd design(count, 2);
  Eigen::VectorXd measured(count);
  for (std::size_t point = 0; point < count; ++point) {
    design(point, 0) = 1;
    design(point, 1) = loads_pf[point];
    measured(point) = delays_ns[point];
  }
  const Eigen::Vector2d solution = design.colPivHouseholderQr().solve(measured);
  line.intercept_ns = solution(0);
  line.slope_kohm = solution(1);

  // Residuals and goodness of fit
  const Eigen::VectorXd residuals = measured - design * solution;
  line.residuals_ns.assign(residuals.data(), residuals.data() + count);
  const double ss_res = residuals.squaredNorm();
  const double ss_tot = (measured.array() - measured.mean()).matrix().squaredNorm();
  line.r_squared = 1 - ss_res / ss_tot;
  return line;
}

std::vector<LoadDelayLine> fit_table_rows(const Table2D& table) {
  const std::size_t row_count = table.index_1.size();
  const std::size_t column_count = table.index_2.size();
  if (row_count == 0) throw Error("regression: table has no index_1 entries");
  if (column_count < 2)
    throw Error("regression: table has " + std::to_string(column_count) + " loads, a line needs two");
  if (table.values.size() != row_count * column_count)
    throw Error("regression: " + std::to_string(table.values.size()) + " values do not fill " +
                std::to_string(row_count) + " x " + std::to_string(column_count));

  std::vector<LoadDelayLine> rows;
  for (std::size_t row = 0; row < row_count; ++row) {
    std::vector<double> delays_ns(column_count);
    for (std::size_t column = 0; column < column_count; ++column) delays_ns[column] = table.at(row, column);
    rows.push_back(fit_load_delay_line(table.index_2, delays_ns));
  }
  return rows;
}

double regression_delay_ns(const Table2D& table, const std::vector<LoadDelayLine>& rows, double slew_ns,
                           double load_pf) {
  const std::vector<double>& slews_ns = table.index_1;
  check_axis(slews_ns, "regression", "index_1");
  if (rows.size() != slews_ns.size())
    throw Error("regression: " + std::to_string(rows.size()) + " fitted rows for " +
                std::to_string(slews_ns.size()) + " index_1 entries");

  const std::size_t lower = interval_of(slews_ns, slew_ns);
  const double share = (slew_ns - slews_ns[lower]) / (slews_ns[lower + 1] - slews_ns[lower]);
  const double intercept_ns = (1 - share) * rows[lower].intercept_ns + share * rows[lower + 1].intercept_ns;
  const double slope_kohm = (1 - share) * rows[lower].slope_kohm + share * rows[lower + 1].slope_kohm;
  return intercept_ns + slope_kohm * load_pf;
}

}  // namespace ct
