// ---------------------------------------------------------------------------
// kit_command.h - the celltiming kit subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <CLI/CLI.hpp>

#include "spec/defaults.h"

namespace ct {

// Path of one kit file of the [kit] table: pdk_root (a folder), magicrc,
// mag (the layout of `cell`) or model_lib. `kit` is as read_defaults reads
// it, which has checked the kit's folders and its model library already.
// Throws ct::Error on an unknown name, mag without a cell, or a magicrc or
// layout that does not exist, naming the path.
std::string kit_file(const KitSettings& kit, const std::string& name, const std::string& cell);

// celltiming kit NAME [-c CELL] CONTROL_FILES...
// Prints the path of kit_file on one line. Failures throw ct::Error out of
// app.parse().
void add_kit_subcommand(CLI::App& app);

}  // namespace ct
