// ---------------------------------------------------------------------------
// characterise.h - one cell at one corner and netlist kind
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/kit_reader.h"
#include "measure/load_delay.h"
#include "spec/cell_spec.h"
#include "spec/corners.h"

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
  std::string input_cap_template = "decks/input_cap.sp";
  std::string clock_q_template = "decks/clock_q.sp";
  std::string clear_template = "decks/clear.sp";
  std::string constraint_template = "decks/constraint.sp";
  std::vector<std::string> constraint_tables;  // TIMING_TYPE/CONSTRAINT; empty: all four of a flop
  unsigned jobs = 0;                        // 0: one session a core
  bool fresh = false;                       // ignore the cache
  std::string command_line;
};

// What a measurement of one cell at one corner and kind starts from: the
// control files, the corner, the arcs and the cell as the decks see it
struct CellSetup {
  ControlFiles control;
  CornerSpec corner;
  std::vector<ArcGroup> groups;
  LoadDelayCell request;
  RunOptions run;
  double area_um2 = 0;
  KitCell grid_cell;  // the cell in the shipped Liberty that gives the grids
};

// Reads and checks all of it; throws ct::Error naming what is missing. A
// pair with a settled delay grid of the run's corner and kind starts from it
// in place of the shipped grid, and is marked settled. A settled grid that
// does not hold the shipped grid's first and last points on both axes, or
// that names a pair without a timing arc, fails.
CellSetup set_up_cell(const CharacteriseOptions& options);

// The settled grid against the shipped one of its pair; throws ct::Error
void check_settled_span(const SettledDelayGrid& settled, const Grid& shipped, const std::string& cell);

// Measure, store the database, write the one-cell Liberty and the report.
// Throws ct::Error on any failure; what other cells wrote is left alone.
void characterise(const CharacteriseOptions& options);

// The main command's options, bound to `options`
void add_characterise_options(CLI::App& app, CharacteriseOptions& options);

}  // namespace ct
