// ---------------------------------------------------------------------------
// bilinear.cpp - table lookup in slew and load
// ---------------------------------------------------------------------------
#include "fit/bilinear.h"

#include <string>

namespace ct {

std::size_t interval_of(const std::vector<double>& axis, double value) {
  std::size_t lower = 0;
  while (lower + 2 < axis.size() && value >= axis[lower + 1]) ++lower;
  return lower;
}

void check_axis(const std::vector<double>& axis, const std::string& who, const std::string& name) {
  if (axis.size() < 2) throw Error(who + ": " + name + " has fewer than two entries");
  for (std::size_t index = 1; index < axis.size(); ++index)
    if (!(axis[index] > axis[index - 1])) throw Error(who + ": " + name + " is not increasing");
}

double bilinear_ns(const Table2D& table, double index_1_value, double index_2_value) {
  check_axis(table.index_1, "bilinear", "index_1");
  check_axis(table.index_2, "bilinear", "index_2");
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw Error("bilinear: values do not fill the table");

  const std::size_t row = interval_of(table.index_1, index_1_value);
  const std::size_t column = interval_of(table.index_2, index_2_value);
  const double x = (index_1_value - table.index_1[row]) / (table.index_1[row + 1] - table.index_1[row]);
  const double y = (index_2_value - table.index_2[column]) / (table.index_2[column + 1] - table.index_2[column]);
  return (1 - x) * (1 - y) * table.at(row, column) + x * (1 - y) * table.at(row + 1, column) +
         (1 - x) * y * table.at(row, column + 1) + x * y * table.at(row + 1, column + 1);
}

}  // namespace ct
