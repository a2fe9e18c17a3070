// ---------------------------------------------------------------------------
// reference_csv.cpp - rows of signoff's reference CSV
// ---------------------------------------------------------------------------
#include "report/reference_csv.h"

#include "core/types.h"
#include "report/csv_table.h"

namespace ct {

namespace {

const char* const reference_header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
constexpr std::size_t reference_fields = 7;

}  // namespace

std::vector<ReferenceRow> read_reference_rows(const std::string& csv_path) {
  std::vector<ReferenceRow> rows;
  for (const CsvRow& csv : read_csv_rows(csv_path, "reference CSV", reference_header, reference_fields)) {
    ReferenceRow row;
    row.cell = csv.fields[0];
    row.arc = csv.fields[1];
    row.timing_type = csv.fields[2];
    row.table = csv.fields[3];
    row.index = csv.fields[4];
    row.own_ps = csv_number(csv.fields[5], "own_ps", csv.at);
    row.kit_ps = csv_number(csv.fields[6], "kit_ps", csv.at);
    row.at = csv.at;
    if (row.cell.empty()) throw Error(csv.at + "the cell field is empty");
    if (row.table.empty()) throw Error(csv.at + "the table field is empty");
    rows.push_back(std::move(row));
  }
  return rows;
}

}  // namespace ct
