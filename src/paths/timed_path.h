// ---------------------------------------------------------------------------
// timed_path.h - a chain of cells from a path netlist
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"
#include "logic/sequential_arcs.h"
#include "liberty/kit_reader.h"
#include "paths/path_spec.h"
#include "paths/verilog_reader.h"
#include "paths/wire_rc.h"

namespace ct {

// One cell on the path: the pin the path enters and the pin it leaves by,
// the levels held on the cell's other inputs, and the written timing group
// that those levels select. The first stage of a path launched by a flop is
// the flop itself, entered at its clock or clear.
struct PathStage {
  std::string instance;
  std::string cell;
  std::string input_pin;
  std::string output_pin;
  std::string input_net;
  std::string output_net;
  SideLevels side;     // the cell's other held inputs, in the library's pin order
  TimingSense sense = TimingSense::positive_unate;
  std::string when;    // "" when the pair has no conditional group
  std::string timing_type = "combinational";  // rising_edge or clear at a launching flop
  // Inputs whose arcs to the output OpenSTA must not time: the side inputs,
  // or at a launching flop every other related pin of the output
  std::vector<std::string> disabled_pins;

  bool sequential() const { return timing_type != "combinational"; }
};

// A place on the path where both tools give an arrival: each stage's output
// pin, the far end of a wire at the next stage's input pin, and the data pin
// that ends a path launched by a flop
struct PathPoint {
  std::string pin;         // OpenSTA's name: u1/Y, u2/A2
  std::string spice_node;  // the node of the chained netlist
  Edge edge_on_rise = Edge::rise;  // its edge when the launch edge rises
};

// The launch edge of a path is the edge of its input port, or on a path
// launched by a flop the edge of the flop's output. The clock launches both
// output edges (with the input rising each time), the clear only the edge
// that clears the flop.
struct TimedPath {
  PathSpec spec;
  VerilogModule module;
  std::vector<PathStage> stages;  // from the start port to the end
  std::vector<PathWire> wires;    // the spec's wires, their pins found
  std::vector<PathPoint> points;  // in path order; the last is the end port or pin
  ArcState launch_state;          // flop launch: the launching flop's arc

  std::vector<std::string> cells() const;  // distinct, in path order
  std::vector<Edge> launch_edges() const;
  Edge input_edge(Edge launch_edge) const;  // the from port's edge
  Edge edge_at(const PathPoint& point, Edge launch_edge) const;
  const PathWire* wire_on(const std::string& net) const;  // nullptr when none
  const std::string& end_net() const;  // the net of the last point
};

// SPICE node of the far end of a wire on `net`
std::string wire_far_node(const std::string& net);

// A cell of the library map; a missing one throws ct::Error
const KitCell& library_cell(const std::map<std::string, KitCell>& library, const std::string& name);

// The same input slew or end load, as written and read back through text
bool same_setting(double left, double right);

// Follows the netlist from the start port to the end port through the cells
// of `library` (cell name -> the written cell). Throws ct::Error naming the
// path when: a cell is not in the library; a net on the path fans out, is
// left open or drives nothing; an instance is off the path; an input that is
// off the path is open or not held by a case level; a case level names no
// input port, or an input port has no level; the levels leave a stage
// unsensitised (the output does not follow the input) or select no written
// timing group, or more than one conditional group; the written sense
// disagrees with the function; a wire's net is not between two stages; the
// path enters a flop anywhere but at the data pin that ends a flop launch.
// On a path launched by a flop it also throws when: the data port is not on
// exactly one flop's data pin; the clock port drives no flop, or anything
// but flop clock pins, or not the launching flop's clock; the clear port is
// not on the launching flop's clear pin alone; a held input of the
// launching flop would stop it storing; the end is not a flop's data pin;
// the netlist has an output port; the written library has not exactly one
// group of the launching arc's timing_type, or its sense differs from the
// ff group's.
TimedPath build_timed_path(const PathSpec& spec, const VerilogModule& module,
                           const std::map<std::string, KitCell>& library);

}  // namespace ct
