// ---------------------------------------------------------------------------
// types.h - shared model types of celltiming
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace ct {

// Every reader, writer and measurement throws this on bad input; main prints
// what() and exits non-zero. No caller turns it into a default value.
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };
Edge opposite(Edge edge);
const char* edge_name(Edge edge);  // "rise" | "fall"

enum class TimingSense { positive_unate, negative_unate, non_unate };
const char* liberty_name(TimingSense sense);  // "positive_unate" ...
TimingSense timing_sense_from_liberty(const std::string& name);

// Shipped Liberty header: units, thresholds, derate, driver waveform
struct LibertyHeader {
  std::string library_name;
  std::string delay_model = "table_lookup";
  std::string time_unit;                 // "1ns"
  std::string voltage_unit;              // "1V"
  std::string current_unit;              // "1mA"
  std::string pulling_resistance_unit;   // "1kohm"
  std::string leakage_power_unit;        // "1nW"
  double capacitive_load_unit_value = 0; // 1.0
  std::string capacitive_load_unit_name; // "pf"
  double input_threshold_pct_rise = 0;
  double input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0;
  double output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0;
  double slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  std::string driver_waveform_name;      // "ramp"
  double nom_process = 0;
  double nom_voltage = 0;
  double nom_temperature = 0;
};

// NLDM table in library units (ns, pF): index_1 is input_net_transition,
// index_2 total_output_net_capacitance, values row-major [index_1][index_2].
// A constraint table holds related_pin_transition on index_1 and
// constrained_pin_transition on index_2.
struct Table2D {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;
  double at(std::size_t i1, std::size_t i2) const { return values.at(i1 * index_2.size() + i2); }
  double& at(std::size_t i1, std::size_t i2) { return values.at(i1 * index_2.size() + i2); }
};

// Index grid of one output pin against one related pin
struct Grid {
  std::vector<double> input_transition_ns;  // index_1
  std::vector<double> output_load_pf;       // index_2
};

// Levels of the side inputs, in the cell's pin order
using SideLevels = std::vector<std::pair<std::string, bool>>;

// One table entry interpolated at an interval midpoint against ngspice there
struct MidpointCheck {
  std::string related_pin;
  std::string output_pin;
  std::string when;        // "" for a group's entry-wise slowest table
  std::string table;       // cell_rise, ...
  double slew_ns = 0;
  double load_pf = 0;
  double table_ns = 0;     // bilinear from the four surrounding entries
  double direct_ns = 0;
  double allowed_ns = 0;
  int round = 0;
  bool passed() const;
};

// One table entry at a point that no refinement used, against ngspice there;
// allowed_ns is the whole bound of the specification
struct UnseenCheck {
  MidpointCheck point;         // round is the unseen round
  bool has_regression = false;  // delay tables only
  double regression_ns = 0;     // the load-delay line at the point
};

// Equivalent-capacitor search of one input edge, and the charge drawn over
// the swing as a second estimate
struct EdgeCapacitanceRecord {
  double capacitance_pf = 0;         // midpoint of the final bracket
  double charge_capacitance_pf = 0;  // charge over swing / vdd
  double low_ff = 0;                 // final bracket
  double high_ff = 0;
  int steps = 0;                     // midpoint steps
};

// Input capacitance of one pin, with the side levels held during the search
struct PinCapacitanceRecord {
  std::string pin;
  std::string when;   // the side state, one in which the output switches
  EdgeCapacitanceRecord rise;
  EdgeCapacitanceRecord fall;
  std::string deck_hash;
};

// One criterion's bound at a constraint point: a search in full, a search
// continued from the other criterion's bound (the hold agreement), or agreed
// within the other search's last step, whose two ends then decide it too
struct CriterionBoundRecord {
  std::string how;           // searched | continued | agreed
  double bound_ns = 0;       // passing bound
  double clk_q_ns = 0;       // CLK to Q at that bound
  double window_low_ns = 0;  // last window searched
  double window_high_ns = 0;
  int steps = 0;             // bisection steps of that window
};

// Setup or hold of one data edge at one point, searched by pass-fail and by
// CLK to Q pushout; the Liberty takes the bound of liberty_criterion, and
// the other criterion is absent where it was not run
struct ConstraintPointRecord {
  std::string pin;                          // D
  std::string related_pin;                  // CLK
  std::string timing_type;                  // setup_rising | hold_rising
  std::string constraint;                   // rise_constraint | fall_constraint, the data edge
  double related_pin_transition_ns = 0;
  double constrained_pin_transition_ns = 0;
  double q_load_pf = 0;
  double pushout_pct = 0;                   // the specification's percentage
  double reference_offset_ns = 0;           // half a data ramp beyond the window's high end, moved out until flat
  int reference_moves = 0;                  // data ramps it moved out
  double reference_clk_q_ns = 0;            // CLK to Q there, loaded
  double pushout_limit_ns = 0;              // reference_clk_q_ns * (1 + pushout_pct / 100)
  std::optional<CriterionBoundRecord> pushout;
  std::optional<CriterionBoundRecord> pass_fail;
  double resolution_ns = 0;                 // final bracket width of the Liberty criterion's search
  std::string liberty_criterion;            // pushout | pass_fail
  std::optional<double> kit_ns;             // the kit's table value, where the point is on its grid
  std::optional<double> kit_violation_delay_degrade_pct;
  const CriterionBoundRecord& liberty() const;  // throws where the Liberty criterion's bound is absent
};

// A constraint table against a direct search off its grid: a cell's centre
// during refinement, or a judging pair of the settled table
struct ConstraintCheckRecord {
  double related_pin_transition_ns = 0;
  double constrained_pin_transition_ns = 0;
  double table_ns = 0;    // bilinear from the four surrounding entries
  double direct_ns = 0;   // the Liberty criterion's search there
  double allowed_ns = 0;  // the trigger at a centre, the whole bound at a judging pair
  int round = 0;
  std::optional<double> other_ns;  // the other criterion, at the judging pairs that run it
  bool passed() const;
};

// One setup or hold table of a pin, its grid after refinement
struct ConstraintTableRecord {
  std::string pin;
  std::string related_pin;
  std::string timing_type;  // setup_rising | hold_rising
  std::string constraint;   // rise_constraint | fall_constraint
  std::string liberty_criterion;
  bool settled = false;     // started from a settled grid of the control file
  Table2D table;            // index_1 related_pin_transition, index_2 constrained_pin_transition
  std::vector<ConstraintPointRecord> entries;  // row-major over the table
  std::vector<ConstraintCheckRecord> centres;
  std::vector<ConstraintCheckRecord> judging;
  std::vector<std::string> added_points;
  bool missed = false;
  std::string miss;         // what missed, with its error
};

// One sensitising side state of an input -> output pair. A flop's arc
// (timing_type rising_edge or clear) also names the clock that stores a
// value before the measured edge and the data pin that sets it; its side
// levels hold every other input where the data pin is captured.
struct ArcState {
  std::string related_pin;
  std::string output_pin;
  TimingSense sense = TimingSense::positive_unate;  // positive or negative in this state
  SideLevels side;
  std::string timing_type = "combinational";        // | rising_edge | clear
  std::string clock_pin = "";                       // sequential only
  std::string data_pin = "";                        // sequential only
  bool data_level_for_one = true;                   // data level that stores IQ = 1
  bool output_inverted = false;                     // the output is IQ_N
  bool related_asserts_high = false;                // clear: the level that clears
  bool sequential() const { return timing_type != "combinational"; }
  std::string when() const;      // Liberty: "A1&!A2"
  std::string sdf_cond() const;  // "A1 == 1'b1 && A2 == 1'b0"
};

// One timing group before measurement: its sense and the states it covers
struct ArcGroup {
  std::string related_pin;
  std::string output_pin;
  TimingSense sense = TimingSense::positive_unate;
  std::vector<ArcState> states;
};

// Liberty timing group after measurement
struct TimingGroup {
  std::string related_pin;
  TimingSense timing_sense = TimingSense::positive_unate;
  std::string timing_type = "combinational";
  std::string when;      // empty for the unconditional group
  std::string sdf_cond;
  std::map<std::string, Table2D> tables;  // cell_rise, cell_fall, rise_transition, fall_transition
};

// Setup, hold, recovery or removal group of an input pin, as the kit states it
struct KitConstraint {
  std::string pin;                                    // D
  std::string related_pin;                            // CLK
  std::string timing_type;                            // setup_rising | hold_rising | ...
  std::optional<Table2D> rise_constraint;             // data rising
  std::optional<Table2D> fall_constraint;             // data falling
  std::optional<double> violation_delay_degrade_pct;  // absent where the group states none
};

struct PgPin {
  std::string name;       // VPWR
  std::string pg_type;    // primary_power | primary_ground | nwell | pwell
  std::string voltage_name;
};

struct PinModel {
  std::string name;
  std::string direction;   // input | output
  std::string function;    // outputs only
  bool clock = false;
  double max_transition_ns = 0;
  double max_capacitance_pf = 0;  // outputs: the grid's largest load
  double rise_capacitance_pf = 0;  // inputs: the equivalent capacitor of the rising edge
  double fall_capacitance_pf = 0;
  double capacitance_pf = 0;       // inputs: the mean of the two
  std::string related_power_pin = "VPWR";
  std::string related_ground_pin = "VGND";
  std::vector<TimingGroup> timing;  // outputs only
};

// Liberty ff group: ff ("IQ","IQ_N") { clocked_on, next_state, clear }
struct FfModel {
  std::string state_variable = "IQ";
  std::string inverted_variable = "IQ_N";
  std::string clocked_on;
  std::string next_state;
  std::string clear;  // empty when the flop has none
};

struct CellModel {
  std::string name;
  double area_um2 = 0;
  std::vector<PgPin> pg_pins;
  std::vector<PinModel> pins;
  bool has_ff = false;
  FfModel ff;
};

// One characterisation corner
struct Corner {
  std::string name;        // tt_025C_1v80
  std::string process;     // tt | ss | ff
  double vdd_v = 0;
  double temperature_c = 0;
  std::string kit_lib;     // shipped Liberty of this corner, or "" when none
  std::string grid_lib;    // shipped Liberty whose header and grids are used
};

}  // namespace ct
