// ---------------------------------------------------------------------------
// cell_model.cpp - Liberty cell model from measured states
// ---------------------------------------------------------------------------
#include "flow/cell_model.h"

#include <algorithm>

#include "measure/slowest.h"

namespace ct {

namespace {

std::string supply_of_type(const CellSpec& spec, const std::string& pg_type) {
  for (const auto& pg_pin : spec.pg_pins)
    if (pg_pin.pg_type == pg_type) return pg_pin.name;
  throw Error(spec.name + " has no pg_pin of pg_type " + pg_type);
}

}  // namespace

CellModel build_cell_model(const CellSpec& spec, double area_um2, const std::vector<ArcGroup>& groups,
                           const std::vector<LoadDelayTables>& measured,
                           const std::map<std::pair<std::string, std::string>, Grid>& grids,
                           std::vector<StateRecord>& states) {
  auto grid_of = [&](const std::string& output_pin, const std::string& related_pin) -> const Grid& {
    auto grid = grids.find({related_pin, output_pin});
    if (grid == grids.end()) throw Error(spec.name + ": no grid for " + related_pin + " -> " + output_pin);
    return grid->second;
  };
  CellModel model;
  model.name = spec.name;
  model.area_um2 = area_um2;
  for (const auto& pg_pin : spec.pg_pins) model.pg_pins.push_back({pg_pin.name, pg_pin.pg_type, pg_pin.name});
  if (spec.has_ff) {
    model.has_ff = true;
    model.ff.clocked_on = spec.ff.clocked_on;
    model.ff.next_state = spec.ff.next_state;
    model.ff.clear = spec.ff.clear;
  }
  const std::string power = supply_of_type(spec, "primary_power");
  const std::string ground = supply_of_type(spec, "primary_ground");

  std::size_t state_count = 0;
  for (const auto& group : groups) state_count += group.states.size();
  if (measured.size() != state_count)
    throw Error(spec.name + ": " + std::to_string(measured.size()) + " measured states for " +
                std::to_string(state_count) + " enumerated");

  // Timing groups of each output
  std::map<std::string, std::vector<TimingGroup>> timing_of_output;
  // Largest slew and load over every arc into each output
  std::map<std::string, std::pair<double, double>> limits_of_output;
  std::size_t next = 0;
  for (const auto& group : groups) {
    std::vector<StateTables> state_tables;
    std::vector<TimingGroup> conditional;
    for (const auto& state : group.states) {
      const LoadDelayTables& result = measured.at(next++);
      if (result.state.related_pin != state.related_pin || result.state.when() != state.when())
        throw Error(spec.name + ": measured state " + result.state.related_pin + " " + result.state.when() +
                    " out of order with " + state.related_pin + " " + state.when());
      state_tables.push_back(result.tables);
      states.push_back({state.related_pin, state.output_pin, state.sense, state.when(), state.sdf_cond(),
                        result.deck_hash, result.tables, state.timing_type});
      TimingGroup timing;
      timing.related_pin = state.related_pin;
      timing.timing_sense = state.sense;
      timing.when = state.when();
      timing.sdf_cond = state.sdf_cond();
      timing.tables = result.tables;
      conditional.push_back(timing);
    }
    TimingGroup slowest;
    slowest.related_pin = group.related_pin;
    slowest.timing_sense = group.sense;
    slowest.timing_type = group.states.front().timing_type;
    slowest.tables = pick_slowest(state_tables).tables;
    auto& timing = timing_of_output[group.output_pin];
    timing.push_back(slowest);
    // A state with no side input has nothing to condition on, and a flop's
    // held inputs only let the data pin through: no condition of the arc
    for (const auto& group_state : conditional)
      if (!group_state.when.empty() && slowest.timing_type == "combinational") timing.push_back(group_state);
    const Grid& grid = grid_of(group.output_pin, group.related_pin);
    auto& limits = limits_of_output[group.output_pin];
    limits.first = std::max(limits.first, grid.input_transition_ns.back());
    limits.second = std::max(limits.second, grid.output_load_pf.back());
  }

  // Pins in the control file's order
  for (const auto& pin_spec : spec.pins) {
    PinModel pin;
    pin.name = pin_spec.name;
    pin.direction = pin_spec.direction;
    pin.function = pin_spec.function;
    pin.clock = pin_spec.clock;
    pin.related_power_pin = power;
    pin.related_ground_pin = ground;
    if (pin.direction == "output") {
      auto limits = limits_of_output.find(pin.name);
      if (limits == limits_of_output.end()) throw Error(spec.name + ": output " + pin.name + " has no timing arc");
      pin.max_transition_ns = limits->second.first;
      pin.max_capacitance_pf = limits->second.second;
      pin.timing = timing_of_output[pin.name];
    } else {
      // Inputs accept what the grids of their arcs cover; a flop's data
      // inputs, which drive no arc, what the cell's grids cover
      double max_transition_ns = 0, cell_max_transition_ns = 0;
      for (const auto& group : groups) {
        const double largest_ns = grid_of(group.output_pin, group.related_pin).input_transition_ns.back();
        cell_max_transition_ns = std::max(cell_max_transition_ns, largest_ns);
        if (group.related_pin == pin.name) max_transition_ns = std::max(max_transition_ns, largest_ns);
      }
      pin.max_transition_ns = max_transition_ns > 0 || !spec.has_ff ? max_transition_ns : cell_max_transition_ns;
    }
    model.pins.push_back(pin);
  }
  return model;
}

void set_input_capacitance(CellModel& model, const std::vector<PinCapacitanceRecord>& searches) {
  std::map<std::string, const PinCapacitanceRecord*> search_of;
  for (const auto& search : searches)
    if (!search_of.emplace(search.pin, &search).second)
      throw Error(model.name + ": input capacitance of pin " + search.pin + " given twice");
  for (auto& pin : model.pins) {
    if (pin.direction != "input") continue;
    auto search = search_of.find(pin.name);
    if (search == search_of.end()) throw Error(model.name + ": input pin " + pin.name + " has no capacitance search");
    pin.rise_capacitance_pf = search->second->rise.capacitance_pf;
    pin.fall_capacitance_pf = search->second->fall.capacitance_pf;
    pin.capacitance_pf = 0.5 * (pin.rise_capacitance_pf + pin.fall_capacitance_pf);
    search_of.erase(search);
  }
  if (!search_of.empty())
    throw Error(model.name + ": capacitance search of " + search_of.begin()->first + ", which is no input pin");
}

void set_constraint_groups(CellModel& model, const std::vector<ConstraintTableRecord>& tables) {
  for (const ConstraintTableRecord& table : tables) {
    const std::string name = model.name + " pin " + table.pin + " " + table.timing_type + " " + table.constraint;
    if (table.missed) throw Error(name + " missed, so it is not written: " + table.miss);
    auto pin = std::find_if(model.pins.begin(), model.pins.end(),
                            [&](const PinModel& candidate) { return candidate.name == table.pin; });
    if (pin == model.pins.end() || pin->direction != "input") throw Error(name + ": no input pin " + table.pin);
    auto group = std::find_if(pin->timing.begin(), pin->timing.end(), [&](const TimingGroup& candidate) {
      return candidate.related_pin == table.related_pin && candidate.timing_type == table.timing_type;
    });
    if (group == pin->timing.end()) {
      TimingGroup timing;
      timing.related_pin = table.related_pin;
      timing.timing_type = table.timing_type;
      pin->timing.push_back(timing);
      group = pin->timing.end() - 1;
    }
    if (!group->tables.emplace(table.constraint, table.table).second) throw Error(name + ": given twice");
  }
}

}  // namespace ct
