// ---------------------------------------------------------------------------
// reference_csv.h - rows of signoff's reference CSV
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ct {

// One table entry of models/reference.CORNER.csv, our value beside the kit's
struct ReferenceRow {
  std::string cell;
  std::string arc;
  std::string timing_type;
  std::string table;  // cell_rise, ..., as Liberty names the table
  std::string index;
  double own_ps = 0;
  double kit_ps = 0;
  std::string at;  // "FILE:LINE: "
};

// Rows of cell,arc,timing_type,table,index,own_ps,kit_ps. A missing, empty
// or header-only file, another header, a row of another field count, an
// empty cell or table field or a number that does not read throws ct::Error
// naming the file and line.
std::vector<ReferenceRow> read_reference_rows(const std::string& csv_path);

}  // namespace ct
