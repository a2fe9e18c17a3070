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

struct CellSpec {
  std::string name;
  std::vector<PgPinSpec> pg_pins;  // file order
  std::vector<PinSpec> pins;       // file order
  bool has_ff = false;
  FfSpec ff;
  std::vector<std::string> input_pins() const;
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
