// ---------------------------------------------------------------------------
// wire_rc.h - RC ladder of a path wire, as SPEF and SPICE
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ct {

// One routed wire from a driving pin to one load pin. It is modelled as a
// uniform ladder of `segments` pi sections: node 0 is the driver pin and node
// N the load pin, every segment carries resistance_ohm / N, the two end nodes
// capacitance_ff / 2N and each inner node capacitance_ff / N.
struct PathWire {
  std::string net;              // Verilog net name, e.g. n2
  std::string driver_instance;  // u1
  std::string driver_pin;       // Y
  std::string driver_cell;      // sky130_fd_sc_hd__a21oi_2
  std::string load_instance;    // u2
  std::string load_pin;         // A2
  std::string load_cell;
  double resistance_ohm = 0;    // whole wire
  double capacitance_ff = 0;    // whole wire, to ground
  int segments = 0;             // 1 to 100
};

// Throws ct::Error on a resistance or capacitance that is not positive and
// finite, segments outside 1 to 100, and a name that is empty or not a simple
// identifier (letters, digits and '_').
void check_wire(const PathWire& wire);

// SPEF (IEEE 1481) of the wires of `design` in NS, FF and OHM, one *D_NET
// each. The first line is the comment "// " + generator_line, naming the
// command that wrote the file; the *DATE is the fixed text "not dated", so
// that a committed file is reproducible. Inner ladder nodes are NET:1 to
// NET:N-1. Throws ct::Error on a bad wire, two wires on one net (case
// ignored), an empty design name and an empty or multi-line generator_line.
std::string write_spef(const std::string& design, const std::vector<PathWire>& wires,
                       const std::string& generator_line);

// SPICE element lines of the same ladder between driver_node and load_node,
// capacitors to node 0. Elements are Rw_NET_1 to Rw_NET_N and Cw_NET_0 to
// Cw_NET_N, inner nodes NET#w1 to NET#w(N-1). Throws ct::Error on a bad wire
// and on an empty, spaced or shared pair of end nodes.
std::string write_wire_spice(const PathWire& wire, const std::string& driver_node, const std::string& load_node);

}  // namespace ct
