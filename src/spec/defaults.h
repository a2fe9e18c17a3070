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

// [constraint]: setup and hold searches of a flop pin. offset_ns is
// bisected in [window_low_ns, window_high_ns] until the bracket is at most
// resolution_ps wide. An end that does not straddle the boundary moves out
// by the window's width, at most max_window_widenings times a search.
// pushout passes where CLK to Q stays within pushout_pct of the reference
// run, half a data ramp beyond the window's high end and moved out by a
// ramp until flat, at most max_reference_moves times; pass_fail passes
// where Q takes the captured level at all.
enum class ConstraintCriterion { pushout, pass_fail };
const char* criterion_name(ConstraintCriterion criterion);  // "pushout" | "pass_fail"

struct ConstraintSettings {
  double window_low_ns = -1.5;
  double window_high_ns = 2.5;
  double resolution_ps = 1.0;
  int max_steps = 16;
  double pushout_pct = 10.0;
  ConstraintCriterion liberty_criterion = ConstraintCriterion::pushout;
  double q_load_pf = 0.005;  // ideal capacitor on Q in every constraint run
  int scan_steps = 4;        // direct scan: resolution units either side of a result
  int max_window_widenings = 3;
  int max_reference_moves = 4;
  double bracket_half_ps = 100.0;  // a search from a neighbour's result runs this far either side
  double bound_ps = 5.0;           // tables against direct searches
  double share_of_bound = 0.8;     // a centre past this share of bound_ps splits its cell
  int max_axis_points = 17;        // refinement stops here, and a table still missing is a miss
  int judging_seed = 1;            // of the judging pairs, one inside every interpolation cell
  int other_judging_points = 4;    // judging pairs that also run the other criterion
  double max_step_ps = 9.97;       // in place of [clock_q]'s, in both constraint decks
  double max_step_per_slew = 0.118;
  double half_period_per_slew = 1.0;
};

// Largest count of points on a refined constraint axis
constexpr int kMaxConstraintAxisPoints = 33;

// Largest counts of widenings and reference moves that a setting may ask for
constexpr int kMaxWindowWidenings = 6;
constexpr int kMaxReferenceMoves = 10;

// The transient's step of about 2 ps leaves offsets finer than 0.1 ps
// unresolved, so a smaller resolution would only repeat noise.
constexpr double kMinConstraintResolutionPs = 0.1;

// The deck prints bracket indices up to 2^steps, and ngspice's echo keeps
// six significant digits. 2^19 = 524288 is the last power of two printed
// exactly.
constexpr int kMaxConstraintSteps = 19;

// Throws ct::Error naming the key (constraint.resolution_ps ...) of the
// first setting out of range: window_high_ns > 0, window_low_ns below it,
// resolution_ps at least kMinConstraintResolutionPs and narrower than the
// window, max_steps in [1, kMaxConstraintSteps] and no fewer than the
// widest window needs (its first steps plus max_window_widenings),
// max_window_widenings in [0, kMaxWindowWidenings], max_reference_moves in
// [0, kMaxReferenceMoves], pushout_pct in (0, 100], q_load_pf > 0 and
// scan_steps in [1, 10], every number finite
void check_constraint_settings(const ConstraintSettings& settings);

struct Defaults {
  KitSettings kit;
  SimulatorSettings simulator;
  LoadDelaySettings load_delay;
  LoadDelaySettings clock_q;  // [clock_q]: a flop's clock-to-Q and clear points
  RefineSettings refine;
  InputCapSettings input_cap;
  ConstraintSettings constraint;
};

// Read spec/defaults.toml, later files overriding earlier ones. "$NAME" and
// "${NAME}" in string values are taken from the environment. Throws
// ct::Error (file, key) on a missing or unknown key, a wrong type, an unset
// variable, a kit, library or model file that does not exist, or a setting
// outside its range.
Defaults read_defaults(const std::vector<std::string>& paths);

class SpecTable;
// The [kit], [simulator], [load_delay], [clock_q], [refine], [input_cap]
// and [constraint] tables of merged control files;
// the caller calls finish() once every other key is read.
Defaults read_defaults_tables(SpecTable& top);

// A table of the [load_delay] keys, read and range-checked as [load_delay] is
// (the timed-path decks use one of their own)
LoadDelaySettings read_transient_settings(SpecTable table);

}  // namespace ct
