// ---------------------------------------------------------------------------
// csv_table.cpp - fixed-header CSV files of figures
// ---------------------------------------------------------------------------
#include "report/csv_table.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

namespace {

std::string where(const std::string& source, std::size_t line_number) {
  return source + ":" + std::to_string(line_number) + ": ";
}

std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::size_t start = 0;
  while (true) {
    const std::size_t comma = line.find(',', start);
    fields.push_back(line.substr(start, comma - start));
    if (comma == std::string::npos) return fields;
    start = comma + 1;
  }
}

}  // namespace

std::vector<CsvRow> read_csv_rows(const std::string& csv_path, const char* what, const std::string& header,
                                  std::size_t field_count) {
  std::istringstream lines(read_text_file(csv_path, what));
  std::vector<CsvRow> rows;
  std::string line;
  std::size_t line_number = 0;

  while (std::getline(lines, line)) {
    ++line_number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const std::string at = where(csv_path, line_number);

    // Header
    if (line_number == 1) {
      if (line != header) throw Error(at + "header '" + line + "', expected '" + header + "'");
      continue;
    }

    // Row
    CsvRow row{split_fields(line), at};
    if (row.fields.size() != field_count)
      throw Error(at + std::to_string(row.fields.size()) + " fields, expected " + std::to_string(field_count) +
                  ": '" + line + "'");
    rows.push_back(std::move(row));
  }

  if (line_number == 0) throw Error(where(csv_path, 1) + "empty file, expected the header '" + header + "'");
  if (rows.empty()) throw Error(where(csv_path, line_number + 1) + "no rows after the header");
  return rows;
}

// A leading blank is refused here because strtod would skip it
double csv_number(const std::string& field, const std::string& name, const std::string& at) {
  const char* begin = field.c_str();
  char* end = nullptr;
  double value = NAN;
  if (!field.empty() && !std::isspace(static_cast<unsigned char>(field[0]))) value = std::strtod(begin, &end);
  if (end != begin + field.size() || !std::isfinite(value))
    throw Error(at + name + " '" + field + "' is not a number");
  return value;
}

}  // namespace ct
