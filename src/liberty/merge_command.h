// ---------------------------------------------------------------------------
// merge_command.h - the celltiming merge subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming merge --kind K --corner C --db DB_FOLDER [--pending FILE]
//                  [--name LIBNAME] -o OUT.lib CELL.lib...
// Failures throw ct::Error out of app.parse().
void add_merge_subcommand(CLI::App& app);

}  // namespace ct
