// ---------------------------------------------------------------------------
// pending_command.h - the celltiming pending subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <CLI/CLI.hpp>

namespace ct {

// The title line, every row as the file has it and a count of rows. Throws
// ct::Error on a missing or empty file, a first line that is not the
// "# Unmet figures" comment, a row parse_pending rejects, or any accuracy
// gate row (accuracy_gate_rows), each gate named with its line.
std::string print_pending(const std::string& path);

// celltiming pending FILE
// Failures throw ct::Error out of app.parse().
void add_pending_subcommand(CLI::App& app);

}  // namespace ct
