// ---------------------------------------------------------------------------
// netlist_command.h - the celltiming netlist subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming netlist -c CELL [--kind rc] [--kit-spice F] [--lef F]
//                    [--mag F] [--netlists build/netlists] [CONTROL_FILES...]
// Failures throw ct::Error out of app.parse().
void add_netlist_subcommand(CLI::App& app);

}  // namespace ct
