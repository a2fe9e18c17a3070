// ---------------------------------------------------------------------------
// defaults.h - kit paths and measurement settings
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ct {

// [kit]: where the PDK and the cell library lie
struct KitSettings {
  std::string pdk_root;   // environment variables expanded
  std::string pdk;        // sky130A
  std::string library;    // sky130_fd_sc_hd
  std::string model_lib;  // relative to the kit folder unless absolute

  std::string kit_path() const;                                   // pdk_root/pdk
  std::string library_path() const;                               // kit/libs.ref/library
  std::string liberty_path(const std::string& corner_name) const; // library/lib/library__corner.lib
  std::string model_lib_path() const;
  std::string magicrc_path() const;                               // kit/libs.tech/magic/pdk.magicrc
};

// [simulator]
struct SimulatorSettings {
  std::string command;  // ngspice
};

// [load_delay]: transient of one load-delay point
struct LoadDelaySettings {
  double edge_start_ns = 0;
  double half_period_base_ns = 0;
  double half_period_per_slew = 0;   // times the full-swing ramp time
  double half_period_ns_per_pf = 0;  // times the load
  double max_step_per_slew = 0;      // share of the full-swing ramp
  double max_step_ps = 0;
  double settle_pct_of_vdd = 0;
  int max_window_doublings = 0;      // reruns of an unsettled point, half period doubled each time
};

// Largest max_window_doublings: a window 64 times the rule's
constexpr int kMaxWindowDoublings = 6;

// [refine]: the check at interval midpoints that adds grid points. A
// table entry between grid points may miss a direct run by the larger of
// bound_pct and bound_ps, the specification's 5% or 2 ps; a cell is split
// where the error passes share_of_bound of that.
struct RefineSettings {
  double bound_pct = 5.0;
  double bound_ps = 2.0;
  double share_of_bound = 0.8;
  int max_rounds = 3;
  int unseen_seed = 1;        // fixed seed of the points no refinement uses
  int max_unseen_rounds = 2;  // refinements a miss at those points may start
};

// [input_cap]: the equivalent-capacitor search of an input pin. The pin is
// driven through source_resistance_ohm by a ramp of slew_ns (a Liberty
// input_net_transition); the capacitor is bisected in [low_ff, high_ff]
// until the bracket is resolution_ff wide.
struct InputCapSettings {
  double slew_ns = 0.1;
  double source_resistance_ohm = 10000;
  double low_ff = 0.05;
  double high_ff = 50;
  double resolution_ff = 0.01;
};

struct Defaults {
  KitSettings kit;
  SimulatorSettings simulator;
  LoadDelaySettings load_delay;
  LoadDelaySettings clock_q;  // [clock_q]: a flop's clock-to-Q and clear points
  RefineSettings refine;
  InputCapSettings input_cap;
};

// Read spec/defaults.toml, later files overriding earlier ones. "$NAME" and
// "${NAME}" in string values are taken from the environment. Throws
// ct::Error (file, key) on a missing or unknown key, a wrong type, an unset
// variable, a kit, library or model file that does not exist, or a setting
// outside its range.
Defaults read_defaults(const std::vector<std::string>& paths);

class SpecTable;
// The [kit], [simulator], [load_delay], [clock_q], [refine] and [input_cap]
// tables of merged control files;
// the caller calls finish() once every other key is read.
Defaults read_defaults_tables(SpecTable& top);

// A table of the [load_delay] keys, read and range-checked as [load_delay] is
// (the timed-path decks use one of their own)
LoadDelaySettings read_transient_settings(SpecTable table);

}  // namespace ct
