// ---------------------------------------------------------------------------
// cell_report.h - text report of one characterised cell
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "db/database.h"

namespace ct {

// What was run, the corner, the netlist, and every measured state's tables
void write_cell_report(const std::string& path, const CellRecord& record, bool corner_extrapolates);

}  // namespace ct
