// ---------------------------------------------------------------------------
// cell_spec.cpp - reader of spec/cells/CELL.toml
// ---------------------------------------------------------------------------
#include "spec/cell_spec.h"

#include <algorithm>
#include <set>

#include "core/types.h"
#include "logic/function.h"
#include "spec/toml_input.h"

namespace ct {

const char* const kNetlistKinds[4] = {"rc", "plain", "c", "rc_all"};

std::vector<std::string> CellSpec::input_pins() const {
  std::vector<std::string> inputs;
  for (const auto& pin : pins)
    if (pin.direction == "input") inputs.push_back(pin.name);
  return inputs;
}

const SettledDelayGrid* CellSpec::settled_delay_grid(const std::string& corner, const std::string& kind,
                                                     const std::string& related_pin, const std::string& pin) const {
  for (const auto& grid : settled_delay_grids)
    if (grid.corner == corner && grid.kind == kind && grid.related_pin == related_pin && grid.pin == pin) return &grid;
  return nullptr;
}

void check_cell_ports(const CellSpec& cell, const std::vector<std::string>& ports, const std::string& netlist) {
  const std::string where = cell.name + " against " + netlist;
  std::set<std::string> port_set;
  for (const auto& port : ports)
    if (!port_set.insert(port).second) throw Error(where + ": port " + port + " listed twice");
  std::set<std::string> named;
  for (const auto& pg_pin : cell.pg_pins) {
    named.insert(pg_pin.name);
    if (!port_set.count(pg_pin.name)) throw Error(where + ": pg_pin " + pg_pin.name + " is not a port of the netlist");
  }
  for (const auto& pin : cell.pins) {
    named.insert(pin.name);
    if (port_set.count(pin.name)) continue;
    std::string users;
    for (const auto& output : cell.pins) {
      if (output.direction != "output" || output.function.empty()) continue;
      // The function must outlive the loop over its pins
      const Function function(output.function);
      for (const auto& used : function.pins())
        if (used == pin.name) users += (users.empty() ? "" : ", ") + output.name;
    }
    throw Error(where + ": " + pin.direction + " pin " + pin.name +
                (users.empty() ? "" : " (named by the function of " + users + ")") + " is not a port of the netlist");
  }
  for (const auto& port : ports)
    if (!named.count(port)) throw Error(where + ": port " + port + " is neither a pin nor a pg_pin of the control file");
}

namespace {

PgPinSpec read_pg_pin(SpecTable& table) {
  PgPinSpec pg_pin;
  pg_pin.name = table.string("name");
  pg_pin.pg_type = table.string("pg_type");
  table.finish();
  if (pg_pin.name.empty()) table.fail_key("name", "empty name");
  const std::set<std::string> pg_types = {"primary_power", "primary_ground", "nwell", "pwell"};
  if (!pg_types.count(pg_pin.pg_type))
    table.fail_key("pg_type", "\"" + pg_pin.pg_type + "\" is not primary_power, primary_ground, nwell or pwell");
  return pg_pin;
}

PinSpec read_pin(SpecTable& table) {
  PinSpec pin;
  pin.name = table.string("name");
  pin.direction = table.string("direction");
  if (table.has("function")) pin.function = table.string("function");
  if (table.has("clock")) pin.clock = table.boolean("clock");
  table.finish();
  if (pin.name.empty()) table.fail_key("name", "empty name");
  if (pin.direction != "input" && pin.direction != "output")
    table.fail_key("direction", "\"" + pin.direction + "\" is not input or output");
  if (pin.direction == "output" && !table.has("function"))
    table.fail_key("function", "output " + pin.name + " has no function");
  if (pin.direction == "input" && table.has("function"))
    table.fail_key("function", "input " + pin.name + " has a function");
  if (pin.direction == "output" && table.has("clock"))
    table.fail_key("clock", "output " + pin.name + " cannot be a clock");
  return pin;
}

bool is_state_variable(const std::string& name) {
  return name == kStateVariable || name == kInvertedStateVariable;
}

// Functions against the cell's inputs; a flop's outputs may name its state
void check_functions(const CellSpec& cell, std::vector<SpecTable>& pin_tables) {
  std::vector<std::string> inputs = cell.input_pins();
  for (std::size_t i = 0; i < cell.pins.size(); ++i) {
    const PinSpec& pin = cell.pins[i];
    if (pin.direction != "output") continue;
    try {
      Function function(pin.function);
      for (const auto& name : function.pins()) {
        if (cell.has_ff && is_state_variable(name)) continue;
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
          throw Error("names pin " + name + ", which is not an input of " + cell.name);
      }
    } catch (const Error& error) {
      pin_tables[i].fail_key("function", error.what());
    }
  }
}

FfSpec read_ff(SpecTable& table) {
  FfSpec ff;
  ff.clocked_on = table.string("clocked_on");
  ff.next_state = table.string("next_state");
  if (table.has("clear")) ff.clear = table.string("clear");
  table.finish();
  return ff;
}

// The ff group against the pins: one rising-edge clock, a next_state of the
// data inputs and IQ, a clear of the other inputs
void check_ff(const CellSpec& cell, SpecTable& ff_table) {
  const std::vector<std::string> inputs = cell.input_pins();
  auto is_input = [&](const std::string& name) {
    return std::find(inputs.begin(), inputs.end(), name) != inputs.end();
  };
  const PinSpec* clock = nullptr;
  for (const auto& pin : cell.pins)
    if (pin.name == cell.ff.clocked_on) clock = &pin;
  if (!clock || clock->direction != "input" || !clock->clock)
    ff_table.fail_key("clocked_on", "\"" + cell.ff.clocked_on + "\" is not an input pin marked clock = true");
  for (const auto& pin : cell.pins)
    if (pin.clock && pin.name != cell.ff.clocked_on)
      ff_table.fail_key("clocked_on", "pin " + pin.name + " is marked clock but the flop is clocked on " +
                                          cell.ff.clocked_on);

  std::vector<std::string> next_state_pins;
  try {
    const Function next_state(cell.ff.next_state);
    next_state_pins = next_state.pins();
    for (const auto& name : next_state.pins()) {
      if (name == cell.ff.clocked_on) throw Error("names the clock " + name);
      if (name == kInvertedStateVariable) throw Error("names " + name + "; write it with !" + kStateVariable);
      if (name != kStateVariable && !is_input(name)) throw Error("names " + name + ", which is not an input");
    }
  } catch (const Error& error) {
    ff_table.fail_key("next_state", error.what());
  }
  if (cell.ff.clear.empty()) return;
  try {
    const Function clear(cell.ff.clear);
    for (const auto& name : clear.pins()) {
      if (name == cell.ff.clocked_on || is_state_variable(name)) throw Error("names " + name);
      if (!is_input(name)) throw Error("names " + name + ", which is not an input");
      if (std::find(next_state_pins.begin(), next_state_pins.end(), name) != next_state_pins.end())
        throw Error("names " + name + ", which next_state names too");
    }
  } catch (const Error& error) {
    ff_table.fail_key("clear", error.what());
  }
}

// Settled grids

std::string one_of(SpecTable& table, const std::string& key, const std::vector<std::string>& words) {
  const std::string word = table.string(key);
  std::string list;
  for (const auto& known : words) {
    if (word == known) return word;
    list += (list.empty() ? "" : ", ") + known;
  }
  table.fail_key(key, "\"" + word + "\" is not one of " + list);
}

std::vector<double> read_index(SpecTable& table, const std::string& key) {
  const std::vector<double> index = table.numbers(key);
  if (index.size() < 2) table.fail_key(key, "an index needs at least two points, found " + std::to_string(index.size()));
  for (std::size_t point = 0; point < index.size(); ++point) {
    if (!(index[point] > 0)) table.fail_key(key, "point " + std::to_string(point + 1) + " is not positive");
    if (point > 0 && !(index[point] > index[point - 1]))
      table.fail_key(key, "point " + std::to_string(point + 1) + " does not increase on the one before");
  }
  return index;
}

void require_pin(const CellSpec& cell, SpecTable& table, const std::string& key, const std::string& name,
                 const std::string& direction) {
  for (const auto& pin : cell.pins)
    if (pin.name == name && pin.direction == direction) return;
  table.fail_key(key, "\"" + name + "\" is not an " + direction + " pin of " + cell.name);
}

std::vector<std::string> kind_words() { return {std::begin(kNetlistKinds), std::end(kNetlistKinds)}; }

SettledDelayGrid read_settled_delay_grid(const CellSpec& cell, SpecTable& table) {
  SettledDelayGrid grid;
  grid.corner = table.string("corner");
  grid.kind = one_of(table, "kind", kind_words());
  grid.related_pin = table.string("related_pin");
  grid.pin = table.string("pin");
  grid.index_1 = read_index(table, "index_1");
  grid.index_2 = read_index(table, "index_2");
  table.finish();
  if (grid.corner.empty()) table.fail_key("corner", "empty corner");
  require_pin(cell, table, "related_pin", grid.related_pin, "input");
  require_pin(cell, table, "pin", grid.pin, "output");
  return grid;
}

SettledConstraintGrid read_settled_constraint_grid(const CellSpec& cell, SpecTable& table) {
  SettledConstraintGrid grid;
  grid.corner = table.string("corner");
  grid.kind = one_of(table, "kind", kind_words());
  grid.pin = table.string("pin");
  grid.related_pin = table.string("related_pin");
  grid.timing_type = one_of(table, "timing_type", {"setup_rising", "hold_rising"});
  grid.constraint = one_of(table, "constraint", {"rise_constraint", "fall_constraint"});
  grid.index_1 = read_index(table, "index_1");
  grid.index_2 = read_index(table, "index_2");
  table.finish();
  if (grid.corner.empty()) table.fail_key("corner", "empty corner");
  require_pin(cell, table, "pin", grid.pin, "input");
  require_pin(cell, table, "related_pin", grid.related_pin, "input");
  return grid;
}

void read_settled_grids(CellSpec& cell, SpecTable& top) {
  if (top.has("settled_delay_grid")) {
    std::set<std::vector<std::string>> seen;
    for (auto& table : top.tables("settled_delay_grid")) {
      cell.settled_delay_grids.push_back(read_settled_delay_grid(cell, table));
      const SettledDelayGrid& grid = cell.settled_delay_grids.back();
      if (!seen.insert({grid.corner, grid.kind, grid.related_pin, grid.pin}).second)
        table.fail(grid.related_pin + " -> " + grid.pin + " of " + grid.kind + " at " + grid.corner + " given twice");
    }
  }
  if (top.has("settled_constraint_grid")) {
    std::set<std::vector<std::string>> seen;
    for (auto& table : top.tables("settled_constraint_grid")) {
      cell.settled_constraint_grids.push_back(read_settled_constraint_grid(cell, table));
      const SettledConstraintGrid& grid = cell.settled_constraint_grids.back();
      if (!seen.insert({grid.corner, grid.kind, grid.pin, grid.related_pin, grid.timing_type, grid.constraint}).second)
        table.fail(grid.pin + " " + grid.timing_type + " " + grid.constraint + " of related_pin " + grid.related_pin +
                   " of " + grid.kind + " at " + grid.corner + " given twice");
    }
  }
}

}  // namespace

CellSpec read_cell_spec(const std::vector<std::string>& paths) {
  toml::table merged = read_merged_toml(paths);
  SpecTable top(merged, join_paths(paths), "");
  CellSpec cell = read_cell_spec_tables(top);
  top.finish();
  return cell;
}

ControlFiles read_control_files(const std::vector<std::string>& paths) {
  toml::table merged = read_merged_toml(paths);
  SpecTable top(merged, join_paths(paths), "");
  ControlFiles control;
  control.defaults = read_defaults_tables(top);
  control.cell = read_cell_spec_tables(top);
  top.finish();
  return control;
}

CellSpec read_cell_spec_tables(SpecTable& top) {
  CellSpec cell;
  cell.name = top.string("name");
  std::vector<SpecTable> pg_tables = top.tables("pg_pin");
  std::vector<SpecTable> pin_tables = top.tables("pin");
  if (cell.name.empty()) top.fail_key("name", "empty name");

  // Pins in file order, each name once
  std::set<std::string> names;
  for (auto& table : pg_tables) {
    cell.pg_pins.push_back(read_pg_pin(table));
    if (!names.insert(cell.pg_pins.back().name).second)
      table.fail_key("name", "pin " + cell.pg_pins.back().name + " given twice");
  }
  for (auto& table : pin_tables) {
    cell.pins.push_back(read_pin(table));
    if (!names.insert(cell.pins.back().name).second)
      table.fail_key("name", "pin " + cell.pins.back().name + " given twice");
  }

  if (top.has("ff")) {
    SpecTable ff_table = top.table("ff");
    cell.has_ff = true;
    cell.ff = read_ff(ff_table);
    check_ff(cell, ff_table);
  } else {
    for (std::size_t i = 0; i < cell.pins.size(); ++i)
      if (cell.pins[i].clock) pin_tables[i].fail_key("clock", "a clock pin needs the cell's [ff] table");
  }

  // Supplies every cell needs
  for (const char* pg_type : {"primary_power", "primary_ground"}) {
    bool found = false;
    for (const auto& pg_pin : cell.pg_pins) found = found || pg_pin.pg_type == pg_type;
    if (!found) top.fail_key("pg_pin", std::string("no pg_pin of pg_type ") + pg_type);
  }
  check_functions(cell, pin_tables);
  read_settled_grids(cell, top);
  return cell;
}

}  // namespace ct
