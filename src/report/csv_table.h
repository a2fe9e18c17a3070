// ---------------------------------------------------------------------------
// csv_table.h - fixed-header CSV files of figures
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ct {

// One row after the header, with "FILE:LINE: " for messages
struct CsvRow {
  std::vector<std::string> fields;
  std::string at;
};

// Rows of a CSV whose first line must be `header` and whose every row has
// field_count fields. A file that cannot be read, is empty, has another
// header, a row of another field count or no rows throws ct::Error naming
// the file and line. `what` names the file ("reference CSV").
std::vector<CsvRow> read_csv_rows(const std::string& csv_path, const char* what, const std::string& header,
                                  std::size_t field_count);

// A finite number filling the whole field (no blank, no unit); `name` is
// the column for the message
double csv_number(const std::string& field, const std::string& name, const std::string& at);

}  // namespace ct
