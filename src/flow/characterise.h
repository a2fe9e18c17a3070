// ---------------------------------------------------------------------------
// characterise.h - one cell at one corner and netlist kind
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <CLI/CLI.hpp>

namespace ct {

struct CharacteriseOptions {
  std::string cell;
  std::string corner;
  std::string kind = "rc";                  // rc | plain | c | rc_all
  std::vector<std::string> control_files;   // spec/defaults.toml, spec/cells/CELL.toml, ...
  std::string corners_file = "corners.toml";
  std::string report_path;                  // default build/reports/KIND/CORNER/CELL.rpt
  std::string build_root = "build";
  std::string deck_template = "decks/load_delay.sp";
  unsigned jobs = 0;                        // 0: one session a core
  bool fresh = false;                       // ignore the cache
  std::string command_line;
};

// Measure, store the database, write the one-cell Liberty and the report.
// Throws ct::Error on any failure; what other cells wrote is left alone.
void characterise(const CharacteriseOptions& options);

// The main command's options, bound to `options`
void add_characterise_options(CLI::App& app, CharacteriseOptions& options);

}  // namespace ct
