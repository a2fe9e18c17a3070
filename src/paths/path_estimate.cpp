// ---------------------------------------------------------------------------
// path_estimate.cpp - path delay from the written tables alone
// ---------------------------------------------------------------------------
#include "paths/path_estimate.h"

#include <algorithm>

#include <fmt/format.h>

#include "fit/bilinear.h"

namespace ct {

namespace {

const Table2D& table_of(const TimingGroup& group, const std::string& name, const std::string& where) {
  auto found = group.tables.find(name);
  if (found == group.tables.end()) throw Error(where + ": no " + name + " table");
  return found->second;
}

}  // namespace

PathEstimate estimate_path(const TimedPath& path, const std::map<std::string, KitCell>& library, Edge launch_edge,
                           double slew_ns, double end_load_pf) {
  if (!path.wires.empty())
    throw Error("path estimate: path " + path.spec.name + " has a wire, which table lookups alone do not model");
  PathEstimate estimate;
  estimate.input_edge = launch_edge;
  Edge edge = launch_edge;
  double slew = slew_ns;
  for (std::size_t index = 0; index < path.stages.size(); ++index) {
    const PathStage& stage = path.stages[index];
    const std::string where = fmt::format("path estimate: {} {} {} -> {}", path.spec.name, stage.instance,
                                          stage.input_pin, stage.output_pin);
    if (!stage.sequential() && stage.sense == TimingSense::negative_unate) edge = opposite(edge);

    // Load: the next stage's pin capacitance of this edge, or the end load
    // and, at a flop's data pin, that pin's
    auto pin_load_pf = [&](const std::string& instance, const std::string& cell, const std::string& pin_name) {
      const PinModel& pin = library_cell(library, cell).pin(pin_name);
      const double load_pf = edge == Edge::rise ? pin.rise_capacitance_pf : pin.fall_capacitance_pf;
      if (!(load_pf > 0))
        throw Error(fmt::format("{}: {} {} has no {}_capacitance", where, instance, pin_name, edge_name(edge)));
      return load_pf;
    };
    double load_pf = end_load_pf;
    if (index + 1 < path.stages.size()) {
      const PathStage& next = path.stages[index + 1];
      load_pf = pin_load_pf(next.instance, next.cell, next.input_pin);
    } else if (path.spec.launched_by_flop()) {
      const std::size_t slash = path.spec.to_port.find('/');
      const std::string instance = path.spec.to_port.substr(0, slash);
      std::string cell;
      for (const VerilogInstance& candidate : path.module.instances)
        if (candidate.name == instance) cell = candidate.cell;
      load_pf += pin_load_pf(instance, cell, path.spec.to_port.substr(slash + 1));
    }

    const TimingGroup& group =
        library_cell(library, stage.cell).timing(stage.output_pin, stage.input_pin, stage.sense, stage.when);
    StageLookup lookup;
    lookup.instance = stage.instance;
    lookup.output_edge = edge;
    lookup.input_slew_ns = slew;
    lookup.load_pf = load_pf;
    const std::string delay_table = edge == Edge::rise ? "cell_rise" : "cell_fall";
    const std::string slew_table = edge == Edge::rise ? "rise_transition" : "fall_transition";
    lookup.delay_ns = bilinear_ns(table_of(group, delay_table, where), slew, load_pf);

    // OpenSTA's rule for the slew passed on: the largest over every group of
    // the pin pair, those that the case levels disable included
    lookup.output_slew_ns = bilinear_ns(table_of(group, slew_table, where), slew, load_pf);
    for (const TimingGroup& other : library_cell(library, stage.cell).pin(stage.output_pin).timing)
      if (other.related_pin == stage.input_pin && other.timing_type == group.timing_type)
        lookup.output_slew_ns = std::max(lookup.output_slew_ns, bilinear_ns(table_of(other, slew_table, where), slew, load_pf));
    estimate.arrival_ns += lookup.delay_ns;
    slew = lookup.output_slew_ns;
    estimate.stages.push_back(lookup);
  }
  return estimate;
}

}  // namespace ct
