// ---------------------------------------------------------------------------
// settle_command.h - the celltiming settle subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming settle --db build/db/KIND/CORNER/CELL.json spec/cells/CELL.toml
// Failures throw ct::Error out of app.parse().
void add_settle_subcommand(CLI::App& app);

}  // namespace ct
