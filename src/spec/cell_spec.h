// ---------------------------------------------------------------------------
// cell_spec.h - reader of a cell's control file
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "spec/defaults.h"

namespace ct {

struct PgPinSpec {
  std::string name;     // VPWR
  std::string pg_type;  // primary_power | primary_ground | nwell | pwell
};

struct PinSpec {
  std::string name;
  std::string direction;  // input | output
  std::string function;   // outputs only
  bool clock = false;     // inputs only: Liberty clock : true
};

// [ff] of a flop, written as Liberty's ff ("IQ","IQ_N") group
struct FfSpec {
  std::string clocked_on;  // the clock pin; the flop stores on its rising edge
  std::string next_state;  // of inputs and IQ
  std::string clear;       // of inputs; empty when the flop has none
};

// Names of the flop's stored state, as the kit's Liberty writes them
constexpr const char* kStateVariable = "IQ";
constexpr const char* kInvertedStateVariable = "IQ_N";

// Netlist kinds that a settled grid may name
extern const char* const kNetlistKinds[4];  // rc, plain, c, rc_all

// [[settled_delay_grid]]: the refined grid of one pin pair's delay tables,
// written by `celltiming settle` from a database
struct SettledDelayGrid {
  std::string corner;
  std::string kind;
  std::string related_pin;
  std::string pin;                  // the output pin
  std::vector<double> index_1;      // input_net_transition, ns
  std::vector<double> index_2;      // total_output_net_capacitance, pF
};

// [[settled_constraint_grid]]: the grid of one setup or hold table
struct SettledConstraintGrid {
  std::string corner;
  std::string kind;
  std::string pin;                  // the constrained pin
  std::string related_pin;
  std::string timing_type;          // setup_rising | hold_rising
  std::string constraint;           // rise_constraint | fall_constraint
  std::vector<double> index_1;      // related_pin_transition, ns
  std::vector<double> index_2;      // constrained_pin_transition, ns
};

struct CellSpec {
  std::string name;
  std::vector<PgPinSpec> pg_pins;  // file order
  std::vector<PinSpec> pins;       // file order
  bool has_ff = false;
  FfSpec ff;
  std::vector<SettledDelayGrid> settled_delay_grids;            // file order
  std::vector<SettledConstraintGrid> settled_constraint_grids;  // file order
  std::vector<std::string> input_pins() const;

  // The settled grid of one pair at a corner and kind, or null
  const SettledDelayGrid* settled_delay_grid(const std::string& corner, const std::string& kind,
                                             const std::string& related_pin, const std::string& pin) const;
};

// Read spec/cells/CELL.toml (name, [[pg_pin]], [[pin]], and [ff] for a
// flop), later files overriding earlier ones; a later [[pin]] or [[pg_pin]]
// list replaces the earlier list whole. Throws ct::Error (file, key) on a
// missing or unknown key, a wrong type, a repeated pin, a direction other
// than input/output, an output without function or an input with one, a
// function that does not parse or names a pin that is not an input (IQ and
// IQ_N are allowed where [ff] is given), a pg_type outside the four Liberty
// types, or a cell without primary_power, primary_ground or pins. [ff] fails
// on a clocked_on that is not one input marked clock, a clock pin that is
// not clocked_on, a next_state that does not parse or names anything but
// the cell's data inputs and IQ, and a clear that names the clock or IQ.
// [[settled_delay_grid]] and [[settled_constraint_grid]] fail on a repeated
// key tuple, an unknown kind or timing type, a pin the file does not name
// in that direction, and an index of fewer than two points, not strictly
// increasing or not positive.
CellSpec read_cell_spec(const std::vector<std::string>& paths);

// The control file's pins and pg_pins against the netlist's subckt ports:
// throws ct::Error (cell, pin, where it is named) on a pin or pg_pin that is
// no port, a port that the control file does not name, or a repeated port.
void check_cell_ports(const CellSpec& cell, const std::vector<std::string>& ports, const std::string& netlist);

class SpecTable;
// The cell keys of merged control files; the caller calls finish()
CellSpec read_cell_spec_tables(SpecTable& top);

// The command line's input files (spec/defaults.toml, then the cell's file,
// then any override), merged in order and read whole: a key that neither
// the defaults nor the cell reader knows fails.
struct ControlFiles {
  Defaults defaults;
  CellSpec cell;
};
ControlFiles read_control_files(const std::vector<std::string>& paths);

}  // namespace ct
