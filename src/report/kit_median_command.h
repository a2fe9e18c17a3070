// ---------------------------------------------------------------------------
// kit_median_command.h - the celltiming kit-median subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming kit-median --config signoff/NAME.toml [--corners corners.toml] control files
// A cell past its bound throws ct::Error out of app.parse() after the table.
void add_kit_median_subcommand(CLI::App& app);

}  // namespace ct
