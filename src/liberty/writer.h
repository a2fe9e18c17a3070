// ---------------------------------------------------------------------------
// writer.h - Liberty library from cell models
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"
#include "liberty/parser.h"
#include "liberty/printer.h"

namespace ct {

// Whole library group: header, operating_conditions of the corner,
// voltage_map, lu_table_template and one cell group per model.
LibertyGroup liberty_library(const std::string& library_name, const LibertyHeader& header,
                             const Corner& corner, const std::vector<CellModel>& cells);

// One-cell library file, as characterisation writes it
void write_cell_liberty(const std::string& path, const std::string& library_name,
                        const std::string& provenance, const LibertyHeader& header,
                        const Corner& corner, const CellModel& cell);

// Number as written: eight significant digits keep the kit's grids exact
std::string liberty_number_text(double number);

// Name of the lu_table_template of an n1 x n2 delay table: delay_template_7x7
std::string delay_template_name(std::size_t index_1_size, std::size_t index_2_size);
std::string constraint_template_name(std::size_t index_1_size, std::size_t index_2_size);

}  // namespace ct
