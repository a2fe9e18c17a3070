// ---------------------------------------------------------------------------
// budget_command.h - the celltiming budget subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming budget [--steps build/reports/ci_steps.txt] [--run build/run]
//                   [--signoff build/signoff/NAME ...] [-o FILE]
// Failures throw ct::Error out of app.parse(). A sample past the ceiling is
// marked in the table and does not fail, because CI is planned by count and
// never judged by a timed test.
void add_budget_subcommand(CLI::App& app);

}  // namespace ct
