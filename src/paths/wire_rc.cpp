// ---------------------------------------------------------------------------
// wire_rc.cpp - RC ladder of a path wire, as SPEF and SPICE
// ---------------------------------------------------------------------------
#include "paths/wire_rc.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <utility>

#include <fmt/format.h>

#include "core/text_file.h"
#include "core/types.h"
#include "deck/deck_text.h"

namespace ct {

namespace {

constexpr int max_segments = 100;

bool is_simple_name(const std::string& name) {
  if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
  return std::all_of(name.begin(), name.end(),
                     [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

std::string wire_label(const PathWire& wire) {
  return wire.net.empty() ? "wire with no net name" : "wire " + wire.net;
}

// Ladder values shared by both writers
double segment_resistance_ohm(const PathWire& wire) { return wire.resistance_ohm / wire.segments; }

std::vector<double> node_capacitances_ff(const PathWire& wire) {
  std::vector<double> capacitances_ff(wire.segments + 1, wire.capacitance_ff / wire.segments);
  capacitances_ff.front() = capacitances_ff.back() = wire.capacitance_ff / (2.0 * wire.segments);
  return capacitances_ff;
}

}  // namespace

void check_wire(const PathWire& wire) {
  const std::string label = wire_label(wire);

  // Names
  const std::pair<const char*, const std::string*> names[] = {
      {"net", &wire.net},
      {"driver_instance", &wire.driver_instance},
      {"driver_pin", &wire.driver_pin},
      {"driver_cell", &wire.driver_cell},
      {"load_instance", &wire.load_instance},
      {"load_pin", &wire.load_pin},
      {"load_cell", &wire.load_cell}};
  for (const auto& [field, value] : names) {
    if (value->empty()) throw Error(fmt::format("{}: {} is empty", label, field));
    if (!is_simple_name(*value))
      throw Error(fmt::format("{}: {} '{}' is not a simple identifier", label, field, *value));
  }

  // Values
  if (!(std::isfinite(wire.resistance_ohm) && wire.resistance_ohm > 0))
    throw Error(fmt::format("{}: resistance_ohm = {} is not a positive finite value", label, wire.resistance_ohm));
  if (!(std::isfinite(wire.capacitance_ff) && wire.capacitance_ff > 0))
    throw Error(fmt::format("{}: capacitance_ff = {} is not a positive finite value", label, wire.capacitance_ff));
  if (wire.segments < 1 || wire.segments > max_segments)
    throw Error(fmt::format("{}: segments = {} is outside 1 to {}", label, wire.segments, max_segments));
}

std::string write_spef(const std::string& design, const std::vector<PathWire>& wires,
                       const std::string& generator_line) {
  if (!is_simple_name(design)) throw Error(fmt::format("SPEF: design name '{}' is not a simple identifier", design));
  if (generator_line.empty()) throw Error("SPEF of " + design + ": generator line is empty");
  if (generator_line.find_first_of("\r\n") != std::string::npos)
    throw Error("SPEF of " + design + ": generator line runs over more than one line");
  std::set<std::string> nets;
  for (const PathWire& wire : wires) {
    check_wire(wire);
    if (!nets.insert(lower_case(wire.net)).second)
      throw Error(fmt::format("SPEF of {}: net {} has a second wire (names compared ignoring case)", design,
                              wire.net));
  }

  // Header
  std::string text = "// " + generator_line + "\n";
  text += "*SPEF \"IEEE 1481-1998\"\n";
  text += "*DESIGN \"" + design + "\"\n";
  text += "*DATE \"not dated\"\n";
  text += "*VENDOR \"ironclad_celltiming\"\n";
  text += "*PROGRAM \"celltiming\"\n";
  text += "*VERSION \"1.0\"\n";
  text += "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n";
  text += "*DIVIDER /\n";
  text += "*DELIMITER :\n";
  text += "*BUS_DELIMITER [ ]\n";
  text += "*T_UNIT 1 NS\n";
  text += "*C_UNIT 1 FF\n";
  text += "*R_UNIT 1 OHM\n";
  text += "*L_UNIT 1 HENRY\n";

  // One net a wire
  for (const PathWire& wire : wires) {
    const std::string driver = wire.driver_instance + ":" + wire.driver_pin;
    const std::string load = wire.load_instance + ":" + wire.load_pin;
    std::vector<std::string> nodes = {driver};
    for (int k = 1; k < wire.segments; ++k) nodes.push_back(fmt::format("{}:{}", wire.net, k));
    nodes.push_back(load);

    text += fmt::format("\n*D_NET {} {}\n", wire.net, spice_number(wire.capacitance_ff));
    text += "*CONN\n";
    text += fmt::format("*I {} O *D {}\n", driver, wire.driver_cell);
    text += fmt::format("*I {} I *D {}\n", load, wire.load_cell);
    text += "*CAP\n";
    const std::vector<double> capacitances_ff = node_capacitances_ff(wire);
    for (std::size_t k = 0; k < nodes.size(); ++k)
      text += fmt::format("{} {} {}\n", k + 1, nodes[k], spice_number(capacitances_ff[k]));
    text += "*RES\n";
    for (std::size_t k = 1; k < nodes.size(); ++k)
      text += fmt::format("{} {} {} {}\n", k, nodes[k - 1], nodes[k], spice_number(segment_resistance_ohm(wire)));
    text += "*END\n";
  }
  return text;
}

std::string write_wire_spice(const PathWire& wire, const std::string& driver_node, const std::string& load_node) {
  check_wire(wire);
  const std::string label = wire_label(wire);
  for (const std::string* node : {&driver_node, &load_node}) {
    if (node->empty()) throw Error(label + ": SPICE end node is empty");
    if (std::any_of(node->begin(), node->end(), [](unsigned char c) { return std::isspace(c); }))
      throw Error(label + ": SPICE end node '" + *node + "' holds white space");
    if (*node == "0" || lower_case(*node) == "gnd") throw Error(label + ": SPICE end node '" + *node + "' is ground");
  }
  if (lower_case(driver_node) == lower_case(load_node))
    throw Error(label + ": driver and load share SPICE node " + driver_node + " (ngspice folds case)");

  // Inner nodes carry '#', which no Verilog simple identifier holds, so that
  // they never meet a netlist net of the same name
  std::vector<std::string> nodes = {driver_node};
  for (int k = 1; k < wire.segments; ++k) nodes.push_back(fmt::format("{}#w{}", wire.net, k));
  nodes.push_back(load_node);

  std::string text = fmt::format("* wire {} from {}/{} to {}/{}: {} ohm, {} fF in {} segments\n", wire.net,
                                 wire.driver_instance, wire.driver_pin, wire.load_instance, wire.load_pin,
                                 spice_number(wire.resistance_ohm), spice_number(wire.capacitance_ff),
                                 wire.segments);
  for (std::size_t k = 1; k < nodes.size(); ++k)
    text += fmt::format("Rw_{}_{} {} {} {}\n", wire.net, k, nodes[k - 1], nodes[k],
                        spice_number(segment_resistance_ohm(wire)));
  const std::vector<double> capacitances_ff = node_capacitances_ff(wire);
  for (std::size_t k = 0; k < nodes.size(); ++k)
    text += fmt::format("Cw_{}_{} {} 0 {}f\n", wire.net, k, nodes[k], spice_number(capacitances_ff[k]));
  return text;
}

}  // namespace ct
