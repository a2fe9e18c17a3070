// ---------------------------------------------------------------------------
// kit_median.h - each cell's median error against the kit's tables
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "report/reference_csv.h"

namespace ct {

// Bounds of the specification on the median error against the kit
constexpr double kit_median_bound_extracted_pct = 10.0;
constexpr double kit_median_bound_plain_pct = 25.0;

struct CellKitMedian {
  std::string cell;
  std::size_t entries = 0;             // delay and slew entries
  std::size_t constraint_entries = 0;  // rise_constraint and fall_constraint rows, not in the median
  double median_error_pct = 0;         // median of 100 |own - kit| / |kit| over the entries
};

// Median of the values; the mean of the middle two for an even count. No
// value or a value that is not finite throws ct::Error.
double median_of(std::vector<double> values);

// Each cell's median over its cell_rise, cell_fall, rise_transition and
// fall_transition rows, cells in the order of their first row. A delay or
// slew row with kit_ps 0, a table of any other name than these and the two
// constraints, or a cell with constraint rows only throws ct::Error naming
// the row.
std::vector<CellKitMedian> cell_kit_medians(const std::vector<ReferenceRow>& rows);

struct CellMedianVerdict {
  CellKitMedian median;
  bool passes = false;  // median at most the bound
};

// Every library cell's median against bound_pct, in library order. A cell
// of the CSV that the library lacks, or a library cell without rows in the
// CSV, throws ct::Error naming the CSV, since either way the CSV is not of
// this library.
std::vector<CellMedianVerdict> judge_cell_medians(const std::vector<CellKitMedian>& medians,
                                                  const std::vector<std::string>& library_cells, double bound_pct,
                                                  const std::string& csv_path);

// The check of one signoff configuration after its `signoff run`: at each
// [[corner]], the cells of its lib files against the reference CSV of that
// run, build/signoff/NAME/models/reference.CORNER.csv. The CSV is required
// exactly where corners.toml names a kit_lib for the corner and the corner
// has a lib; a CSV at any other corner fails, as does a corner that
// corners.toml lacks or a lib pattern that names no file. At a judged corner
// the run's report.json must give exactly one figure
// kit_median_error_CORNER_{extracted|plain}_pct, of the configuration's kind.
struct KitMedianRequest {
  std::string configuration_path;  // signoff/NAME.toml
  std::string project_root = ".";  // where signoff runs; lib paths are relative to it
  std::string signoff_out;         // "" for PROJECT_ROOT/build/signoff
  std::vector<std::string> corners_files;
  std::vector<std::string> control_files;  // for the kit of corners.toml
};

struct CornerKitMedians {
  std::string corner;
  std::string csv_path;
  bool judged = false;  // a kit table and a library: the CSV was read
  std::string note;     // why not judged
  std::vector<CellMedianVerdict> cells;
};

struct KitMedianReport {
  std::string configuration;  // NAME
  std::string netlists;       // "extracted" or "plain"
  double bound_pct = 0;
  std::vector<CornerKitMedians> corners;
  bool passes() const;  // every judged cell passes
  // One line a cell, and for each miss the present row that leaves it out
  std::string text() const;
};

// Bound of the configuration's netlists: the extracted bound where [library]
// names a netlist or parasitics, else the plain one, either tightened by
// [limits] reference_extracted_pct or reference_plain_pct
KitMedianReport check_kit_medians(const KitMedianRequest& request);

}  // namespace ct
