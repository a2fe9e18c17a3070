// ---------------------------------------------------------------------------
// printer.h - Liberty syntax tree as text
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>

#include "liberty/parser.h"

namespace ct {

// Print a library after a comment naming celltiming and the provenance
// (command, commit, date); one line of provenance per comment line.
void print_liberty(std::ostream& out, const LibertyGroup& library, const std::string& provenance);
void print_liberty_group(std::ostream& out, const LibertyGroup& group);
void write_liberty_file(const std::string& path, const LibertyGroup& library,
                        const std::string& provenance);

}  // namespace ct
