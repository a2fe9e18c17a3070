// ---------------------------------------------------------------------------
// path_command.h - the celltiming paths subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

void add_paths_subcommand(CLI::App& app);

}  // namespace ct
