// ---------------------------------------------------------------------------
// histogram_command.h - the celltiming histogram subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming histogram --title TEXT --csv NAME=PATH [--csv NAME=PATH ...]
//                      -o OUT.txt [--png OUT.png]
// Failures throw ct::Error out of app.parse().
void add_histogram_subcommand(CLI::App& app);

}  // namespace ct
