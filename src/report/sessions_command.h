// ---------------------------------------------------------------------------
// sessions_command.h - the celltiming sessions subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming sessions [--run build/run]
// Failures throw ct::Error out of app.parse().
void add_sessions_subcommand(CLI::App& app);

}  // namespace ct
