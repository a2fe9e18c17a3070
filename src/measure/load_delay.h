// ---------------------------------------------------------------------------
// load_delay.h - load-delay tables of a cell's arc states
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "deck/load_delay_deck.h"
#include "spec/defaults.h"
#include "spice/cache.h"
#include "spice/runner.h"

namespace ct {

// One cell at one corner and netlist kind
struct LoadDelayCell {
  std::string cell;                  // subckt name
  std::string netlist_kind;          // plain, extracted, ...: names the run folder
  std::string netlist_path;
  std::vector<std::string> ports;    // subckt port order
  std::vector<std::string> outputs;  // every output pin of the cell
  std::string model_lib_path;
  std::string template_path;         // decks/load_delay.sp
  std::string clock_q_template_path = "decks/clock_q.sp";  // a flop's rising_edge arcs
  std::string clear_template_path = "decks/clear.sp";      // a flop's clear arcs
  std::string run_root;              // build/run
  Corner corner;
  LibertyHeader header;
  std::map<std::pair<std::string, std::string>, Grid> grids;  // (related_pin, output_pin)
  std::set<std::pair<std::string, std::string>> settled;      // pairs whose grid is a settled one
  LoadDelaySettings settings;
  LoadDelaySettings flop_settings;   // [clock_q], for rising_edge and clear states
};

// Tables of one arc state: cell_rise, cell_fall, rise_transition,
// fall_transition in ns; index_1 slews (ns), index_2 loads (pF)
struct LoadDelayTables {
  ArcState state;
  std::map<std::string, Table2D> tables;
  std::string deck_hash;  // the session's cache key
  bool from_cache = false;
};

// One session per state (all slews x loads), run in parallel through the
// cache. Results follow the groups' state order. Throws ct::Error listing
// every failed session after all sessions finished; a failed session is not
// cached and no table entry is ever filled in by default.
std::vector<LoadDelayTables> measure_load_delay(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                                Cache& cache, const RunOptions& options);

// The cell's part of a deck of one state: the template text, the state, the
// subckt, its ports and the other outputs left open, the netlist and model
// paths (absolute), the corner and the header. Settings, slews and loads are
// the caller's.
LoadDelayDeckInputs cell_deck_inputs(const LoadDelayCell& cell, const ArcState& state,
                                     const std::string& template_text);

// Run folder name of a state: load_delay_B1_Y_A1_0_A2_1; a flop's arcs
// are clock_q_CLK_Q_... and clear_RESET_B_Q_...
std::string load_delay_session_name(const ArcState& state);

// Any product of slews x loads of one state, one session each (grid
// refinement and the midpoint check); tag names the session's run folder
struct LoadDelayBlock {
  ArcState state;
  std::vector<double> slews_ns;
  std::vector<double> loads_pf;
  std::string tag;
};

// Transient window a point was run with: the half period after its last
// doubling, and how many doublings the output needed to settle
struct PointWindow {
  double half_period_ns = 0;
  int doublings = 0;
};

// Measured points of one block: (slew_ns, load_pf) as requested -> the
// CT line's values, keyed by table name (cell_rise ... in ns)
struct LoadDelayPoints {
  ArcState state;
  std::string tag;
  std::map<std::pair<double, double>, std::map<std::string, double>> values_ns;
  std::string deck_hash;
  bool from_cache = false;
  std::map<std::pair<double, double>, PointWindow> windows;  // same keys as values_ns
};

// Runs every block in parallel; throws ct::Error listing every failed
// session after all finished, as measure_load_delay does
std::vector<LoadDelayPoints> measure_load_delay_blocks(const LoadDelayCell& cell,
                                                       const std::vector<LoadDelayBlock>& blocks, Cache& cache,
                                                       const RunOptions& options);

// Tables of one state on a grid, from measured blocks (a later block wins
// where two hold the same point); a grid point that no block holds throws
std::map<std::string, Table2D> load_delay_tables(const ArcState& state, const Grid& grid,
                                                 const std::vector<const LoadDelayPoints*>& points);

}  // namespace ct
