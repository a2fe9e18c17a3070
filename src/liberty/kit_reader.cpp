// ---------------------------------------------------------------------------
// kit_reader.cpp - header, grids and tables of a shipped Liberty
// ---------------------------------------------------------------------------
#include "liberty/kit_reader.h"

#include <array>
#include <optional>

namespace ct {

namespace {

const std::array<const char*, 4> delay_table_names = {"cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition"};
const std::array<const char*, 4> constraint_timing_types = {"setup_rising", "hold_rising", "recovery_rising",
                                                            "removal_rising"};

[[noreturn]] void fail_at(const std::string& source, int line, const std::string& message) {
  throw Error(source + ":" + std::to_string(line) + ": " + message);
}

const LibertyAttribute& required(const LibertyGroup& group, const std::string& name,
                                 const std::string& source) {
  const LibertyAttribute* attribute = group.find_attribute(name);
  if (!attribute || attribute->values.empty())
    fail_at(source, group.line, group.type + " (" + group.name() + ") has no " + name);
  return *attribute;
}

std::string required_text(const LibertyGroup& group, const std::string& name,
                          const std::string& source) {
  return required(group, name, source).values.front().text;
}

double required_number(const LibertyGroup& group, const std::string& name,
                       const std::string& source) {
  const LibertyAttribute& attribute = required(group, name, source);
  return liberty_number(attribute.values.front(), source, attribute.line);
}

std::string optional_text(const LibertyGroup& group, const std::string& name) {
  const LibertyAttribute* attribute = group.find_attribute(name);
  return attribute && !attribute->values.empty() ? attribute->values.front().text : "";
}

// Table group: index_1, index_2 and values
Table2D read_table(const LibertyGroup& group, const std::string& source) {
  Table2D table;
  const LibertyAttribute& index_1 = required(group, "index_1", source);
  const LibertyAttribute& index_2 = required(group, "index_2", source);
  const LibertyAttribute& values = required(group, "values", source);
  table.index_1 = liberty_number_list(index_1.values.front(), source, index_1.line);
  table.index_2 = liberty_number_list(index_2.values.front(), source, index_2.line);
  for (const auto& row : values.values) {
    std::vector<double> numbers = liberty_number_list(row, source, values.line);
    if (numbers.size() != table.index_2.size())
      fail_at(source, values.line, group.type + " row has " + std::to_string(numbers.size()) +
                                       " values, index_2 has " +
                                       std::to_string(table.index_2.size()));
    table.values.insert(table.values.end(), numbers.begin(), numbers.end());
  }
  if (values.values.size() != table.index_1.size())
    fail_at(source, values.line, group.type + " has " + std::to_string(values.values.size()) +
                                     " rows, index_1 has " + std::to_string(table.index_1.size()));
  return table;
}

TimingGroup read_timing(const LibertyGroup& group, const std::string& source) {
  TimingGroup timing;
  timing.related_pin = required_text(group, "related_pin", source);
  timing.timing_sense = timing_sense_from_liberty(required_text(group, "timing_sense", source));
  std::string timing_type = optional_text(group, "timing_type");
  if (!timing_type.empty()) timing.timing_type = timing_type;
  timing.when = optional_text(group, "when");
  timing.sdf_cond = optional_text(group, "sdf_cond");
  for (const char* table_name : delay_table_names)
    for (const LibertyGroup* table : group.find_groups(table_name))
      timing.tables[table_name] = read_table(*table, source);
  return timing;
}

bool same_grid(const Grid& a, const Grid& b) {
  return a.input_transition_ns == b.input_transition_ns && a.output_load_pf == b.output_load_pf;
}

// Grid of one output pin against each related pin, from cell_rise where the
// group has one (a clear arc has only cell_fall); every delay table of that
// pair must share it.
void collect_grids(const LibertyGroup& pin_group, const PinModel& pin, KitCell& cell,
                   const std::string& source) {
  std::vector<const LibertyGroup*> timing_groups = pin_group.find_groups("timing");
  for (std::size_t i = 0; i < pin.timing.size(); ++i) {
    const TimingGroup& timing = pin.timing[i];
    for (const char* table_name : delay_table_names) {
      auto found = timing.tables.find(table_name);
      if (found == timing.tables.end()) continue;
      Grid grid{found->second.index_1, found->second.index_2};
      auto key = std::make_pair(pin.name, timing.related_pin);
      auto [slot, inserted] = cell.grids.emplace(key, grid);
      if (!inserted && !same_grid(slot->second, grid))
        fail_at(source, timing_groups[i]->line,
                "cell " + cell.name + " pin " + pin.name + ": " + table_name +
                    " of related_pin " + timing.related_pin +
                    " has another index grid than the first delay table of that pair");
    }
  }
}

bool is_constraint_type(const std::string& timing_type) {
  for (const char* name : constraint_timing_types)
    if (timing_type == name) return true;
  return false;
}

// Constraint table whose template puts related_pin_transition on index_1.
// A template of the other order throws rather than being transposed,
// because no shipped library uses one.
Table2D read_constraint_table(const LibertyGroup& table_group, const LibertyGroup& library,
                              const std::string& where, const std::string& source) {
  const std::string template_name = table_group.name();
  const LibertyGroup* layout = library.find_group("lu_table_template", template_name);
  if (!layout)
    fail_at(source, table_group.line,
            where + ": " + table_group.type + " names template \"" + template_name +
                "\", which the library does not define");
  const std::string variable_1 = optional_text(*layout, "variable_1");
  const std::string variable_2 = optional_text(*layout, "variable_2");
  if (variable_1 != "related_pin_transition" || variable_2 != "constrained_pin_transition")
    fail_at(source, table_group.line,
            where + ": " + table_group.type + " template \"" + template_name + "\" has variable_1 \"" +
                variable_1 + "\" and variable_2 \"" + variable_2 +
                "\", not related_pin_transition and constrained_pin_transition");
  return read_table(table_group, source);
}

KitConstraint read_constraint(const LibertyGroup& group, const LibertyGroup& library, const std::string& cell_name,
                              const std::string& pin_name, const std::string& timing_type,
                              const std::string& source) {
  KitConstraint constraint;
  constraint.pin = pin_name;
  constraint.related_pin = required_text(group, "related_pin", source);
  constraint.timing_type = timing_type;
  const std::string where =
      "cell " + cell_name + " pin " + pin_name + " " + timing_type + " of related_pin " + constraint.related_pin;

  // Tables
  for (const char* table_name : {"rise_constraint", "fall_constraint"}) {
    const std::vector<const LibertyGroup*> tables = group.find_groups(table_name);
    if (tables.empty()) continue;
    if (tables.size() > 1) fail_at(source, tables[1]->line, where + " has a second " + table_name);
    std::optional<Table2D>& slot = std::string(table_name) == "rise_constraint" ? constraint.rise_constraint
                                                                                : constraint.fall_constraint;
    slot = read_constraint_table(*tables.front(), library, where, source);
  }
  if (!constraint.rise_constraint && !constraint.fall_constraint)
    fail_at(source, group.line, where + " has neither rise_constraint nor fall_constraint");

  if (group.find_attribute("violation_delay_degrade_pct"))
    constraint.violation_delay_degrade_pct = required_number(group, "violation_delay_degrade_pct", source);
  return constraint;
}

PinModel read_pin(const LibertyGroup& group, const LibertyGroup& library, KitCell& cell, const std::string& source) {
  PinModel pin;
  pin.name = group.name();
  pin.direction = required_text(group, "direction", source);
  pin.function = optional_text(group, "function");
  pin.clock = optional_text(group, "clock") == "true";
  if (group.find_attribute("max_transition"))
    pin.max_transition_ns = required_number(group, "max_transition", source);
  if (group.find_attribute("max_capacitance"))
    pin.max_capacitance_pf = required_number(group, "max_capacitance", source);
  if (group.find_attribute("capacitance")) pin.capacitance_pf = required_number(group, "capacitance", source);
  if (group.find_attribute("rise_capacitance"))
    pin.rise_capacitance_pf = required_number(group, "rise_capacitance", source);
  if (group.find_attribute("fall_capacitance"))
    pin.fall_capacitance_pf = required_number(group, "fall_capacitance", source);
  std::string power = optional_text(group, "related_power_pin");
  std::string ground = optional_text(group, "related_ground_pin");
  if (!power.empty()) pin.related_power_pin = power;
  if (!ground.empty()) pin.related_ground_pin = ground;
  if (pin.direction == "output" || pin.direction == "inout") {
    for (const LibertyGroup* timing : group.find_groups("timing"))
      pin.timing.push_back(read_timing(*timing, source));
    collect_grids(group, pin, cell, source);
  }
  if (pin.direction == "input")
    for (const LibertyGroup* timing : group.find_groups("timing")) {
      const std::string timing_type = optional_text(*timing, "timing_type");
      if (is_constraint_type(timing_type))
        cell.constraints.push_back(read_constraint(*timing, library, cell.name, pin.name, timing_type, source));
    }
  return pin;
}

// ff ("IQ", "IQ_N") { clocked_on, next_state, clear }; a second ff group or
// one without its two variables, clocked_on or next_state throws
void read_ff(const LibertyGroup& cell_group, KitCell& cell, const std::string& source) {
  const std::vector<const LibertyGroup*> groups = cell_group.find_groups("ff");
  if (groups.empty()) return;
  const LibertyGroup& group = *groups.front();
  if (groups.size() > 1) fail_at(source, groups[1]->line, "cell " + cell.name + " has a second ff group");
  if (group.args.size() != 2 || group.args[0].text.empty() || group.args[1].text.empty())
    fail_at(source, group.line, "cell " + cell.name + ": ff group does not name its two state variables");
  cell.has_ff = true;
  cell.ff.state_variable = group.args[0].text;
  cell.ff.inverted_variable = group.args[1].text;
  cell.ff.clocked_on = required_text(group, "clocked_on", source);
  cell.ff.next_state = required_text(group, "next_state", source);
  cell.ff.clear = optional_text(group, "clear");
}

}  // namespace

void check_liberty_unit(const std::string& attribute, const std::string& unit) {
  static const std::map<std::string, std::vector<std::string>> units = {
      {"time_unit", {"s", "ms", "us", "ns", "ps", "fs"}},
      {"voltage_unit", {"V", "mV", "uV"}},
      {"current_unit", {"A", "mA", "uA", "nA", "pA"}},
      {"pulling_resistance_unit", {"ohm", "kohm", "Mohm"}},
      {"leakage_power_unit", {"W", "mW", "uW", "nW", "pW", "fW"}},
      {"capacitive_load_unit", {"ff", "pf"}},
  };
  auto found = units.find(attribute);
  if (found == units.end()) throw Error("no unit attribute named " + attribute);
  // capacitive_load_unit carries its scale in a separate value
  std::string suffix = unit;
  if (attribute != "capacitive_load_unit") {
    std::size_t digits = unit.find_first_not_of("0123456789");
    std::string scale = unit.substr(0, digits);
    if (digits == std::string::npos || (scale != "1" && scale != "10" && scale != "100"))
      throw Error("unknown " + attribute + " \"" + unit + "\"");
    suffix = unit.substr(digits);
  }
  for (const auto& known : found->second)
    if (suffix == known) return;
  throw Error("unknown " + attribute + " \"" + unit + "\"");
}

LibertyHeader read_kit_header(const LibertyGroup& library, const std::string& source, LibertyOrigin origin) {
  if (library.type != "library") fail_at(source, library.line, "top group is not library");
  LibertyHeader header;
  header.library_name = library.name();
  std::string delay_model = optional_text(library, "delay_model");
  if (!delay_model.empty()) header.delay_model = delay_model;

  // Units
  auto unit = [&](const std::string& name) {
    std::string text = required_text(library, name, source);
    try {
      check_liberty_unit(name, text);
    } catch (const Error& error) {
      fail_at(source, required(library, name, source).line, error.what());
    }
    return text;
  };
  header.time_unit = unit("time_unit");
  header.voltage_unit = unit("voltage_unit");
  header.current_unit = unit("current_unit");
  header.pulling_resistance_unit = unit("pulling_resistance_unit");
  header.leakage_power_unit = unit("leakage_power_unit");
  const LibertyAttribute& load_unit = required(library, "capacitive_load_unit", source);
  if (load_unit.values.size() != 2)
    fail_at(source, load_unit.line, "capacitive_load_unit needs a value and a unit");
  header.capacitive_load_unit_value = liberty_number(load_unit.values[0], source, load_unit.line);
  header.capacitive_load_unit_name = load_unit.values[1].text;
  try {
    check_liberty_unit("capacitive_load_unit", header.capacitive_load_unit_name);
  } catch (const Error& error) {
    fail_at(source, load_unit.line, error.what());
  }

  // Thresholds and derate
  header.input_threshold_pct_rise = required_number(library, "input_threshold_pct_rise", source);
  header.input_threshold_pct_fall = required_number(library, "input_threshold_pct_fall", source);
  header.output_threshold_pct_rise = required_number(library, "output_threshold_pct_rise", source);
  header.output_threshold_pct_fall = required_number(library, "output_threshold_pct_fall", source);
  header.slew_lower_threshold_pct_rise =
      required_number(library, "slew_lower_threshold_pct_rise", source);
  header.slew_lower_threshold_pct_fall =
      required_number(library, "slew_lower_threshold_pct_fall", source);
  header.slew_upper_threshold_pct_rise =
      required_number(library, "slew_upper_threshold_pct_rise", source);
  header.slew_upper_threshold_pct_fall =
      required_number(library, "slew_upper_threshold_pct_fall", source);
  header.slew_derate_from_library = required_number(library, "slew_derate_from_library", source);

  // Driver waveform
  for (const LibertyGroup* waveform : library.find_groups("normalized_driver_waveform"))
    if (header.driver_waveform_name.empty())
      header.driver_waveform_name = optional_text(*waveform, "driver_waveform_name");
  if (header.driver_waveform_name.empty())
    header.driver_waveform_name = optional_text(library, "driver_model");
  if (header.driver_waveform_name.empty() && origin == LibertyOrigin::kit)
    fail_at(source, library.line,
            "library has neither normalized_driver_waveform with driver_waveform_name nor "
            "driver_model");

  // Nominal corner
  header.nom_process = required_number(library, "nom_process", source);
  header.nom_voltage = required_number(library, "nom_voltage", source);
  header.nom_temperature = required_number(library, "nom_temperature", source);
  return header;
}

KitCell read_kit_cell(const LibertyGroup& library, const std::string& cell_name,
                      const std::string& source) {
  const LibertyGroup* group = library.find_group("cell", cell_name);
  if (!group) throw Error(source + ": no cell " + cell_name);
  KitCell cell;
  cell.name = cell_name;
  cell.area_um2 = required_number(*group, "area", source);
  for (const LibertyGroup* pg : group->find_groups("pg_pin"))
    cell.pg_pins.push_back(
        {pg->name(), required_text(*pg, "pg_type", source), optional_text(*pg, "voltage_name")});
  for (const LibertyGroup* pin : group->find_groups("pin"))
    cell.pins.push_back(read_pin(*pin, library, cell, source));
  read_ff(*group, cell, source);
  return cell;
}

const PinModel& KitCell::pin(const std::string& pin_name) const {
  for (const auto& pin : pins)
    if (pin.name == pin_name) return pin;
  throw Error("kit cell " + name + " has no pin " + pin_name);
}

const Grid& KitCell::grid(const std::string& output_pin, const std::string& related_pin) const {
  auto found = grids.find({output_pin, related_pin});
  if (found == grids.end())
    throw Error("kit cell " + name + " has no delay tables of " + output_pin +
                " against related_pin " + related_pin);
  return found->second;
}

const TimingGroup& KitCell::timing(const std::string& output_pin, const std::string& related_pin,
                                   TimingSense timing_sense, const std::string& when) const {
  for (const auto& group : pin(output_pin).timing)
    if (group.related_pin == related_pin && group.timing_sense == timing_sense &&
        group.when == when)
      return group;
  throw Error("kit cell " + name + " pin " + output_pin + " has no timing group of related_pin " +
              related_pin + ", timing_sense " + liberty_name(timing_sense) + ", when \"" + when +
              "\"");
}

const KitConstraint& KitCell::constraint(const std::string& pin, const std::string& related_pin,
                                         const std::string& timing_type) const {
  const KitConstraint* found = nullptr;
  for (const auto& group : constraints) {
    if (group.pin != pin || group.related_pin != related_pin || group.timing_type != timing_type) continue;
    if (found)
      throw Error("kit cell " + name + " pin " + pin + " has two " + timing_type + " groups of related_pin " +
                  related_pin);
    found = &group;
  }
  if (!found)
    throw Error("kit cell " + name + " pin " + pin + " has no " + timing_type + " group of related_pin " +
                related_pin);
  return *found;
}

KitLiberty::KitLiberty(const std::string& path, LibertyOrigin origin)
    : path_(path), library_(read_liberty_file(path)), header_(read_kit_header(library_, path, origin)) {}

std::vector<std::string> KitLiberty::cell_names() const {
  std::vector<std::string> names;
  for (const LibertyGroup* cell : library_.find_groups("cell")) names.push_back(cell->name());
  return names;
}

}  // namespace ct
