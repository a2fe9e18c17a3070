// ---------------------------------------------------------------------------
// writer.cpp - Liberty library from cell models
// ---------------------------------------------------------------------------
#include "liberty/writer.h"

#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "liberty/printer.h"

namespace ct {

namespace {

// Sizes (index_1, index_2) of the tables written, one template each, the
// delay tables' and the constraint tables' apart
using TableSizes = std::set<std::pair<std::size_t, std::size_t>>;
struct TemplateSizes {
  TableSizes delay;
  TableSizes constraint;
};

const char* const table_order[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
const char* const constraint_order[] = {"rise_constraint", "fall_constraint"};

bool is_constraint(const std::string& timing_type) {
  return timing_type == "setup_rising" || timing_type == "hold_rising";
}

LibertyValue word(const std::string& text) { return {text, false}; }
LibertyValue quoted(const std::string& text) { return {text, true}; }
LibertyValue number(double value) { return {liberty_number_text(value), false}; }

void add_simple(LibertyGroup& group, const std::string& name, LibertyValue value) {
  group.attributes.push_back({name, {std::move(value)}, false, 0});
}

void add_complex(LibertyGroup& group, const std::string& name, std::vector<LibertyValue> values) {
  group.attributes.push_back({name, std::move(values), true, 0});
}

LibertyGroup make_group(const std::string& type, std::vector<LibertyValue> args) {
  LibertyGroup group;
  group.type = type;
  group.args = std::move(args);
  return group;
}

std::string number_list(const std::vector<double>& numbers) {
  std::string text;
  for (double value : numbers) {
    if (!text.empty()) text += ", ";
    text += liberty_number_text(value);
  }
  return text;
}

void check_index(const std::string& where, const std::vector<double>& index) {
  if (index.empty()) throw Error(where + ": empty index");
  for (std::size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1])) throw Error(where + ": index not increasing");
}

LibertyGroup table_group(const std::string& where, const std::string& table_name,
                         const Table2D& table, TableSizes& sizes, bool constraint) {
  check_index(where + " " + table_name + " index_1", table.index_1);
  check_index(where + " " + table_name + " index_2", table.index_2);
  std::size_t rows = table.index_1.size(), columns = table.index_2.size();
  if (table.values.size() != rows * columns)
    throw Error(where + " " + table_name + ": " + std::to_string(table.values.size()) +
                " values for a " + std::to_string(rows) + " x " + std::to_string(columns) +
                " index");
  sizes.insert({rows, columns});
  LibertyGroup group = make_group(table_name, {word(constraint ? constraint_template_name(rows, columns)
                                                              : delay_template_name(rows, columns))});
  add_complex(group, "index_1", {quoted(number_list(table.index_1))});
  add_complex(group, "index_2", {quoted(number_list(table.index_2))});
  std::vector<LibertyValue> values;
  for (std::size_t row = 0; row < rows; ++row) {
    std::vector<double> numbers(table.values.begin() + row * columns,
                                table.values.begin() + (row + 1) * columns);
    values.push_back(quoted(number_list(numbers)));
  }
  add_complex(group, "values", std::move(values));
  return group;
}

LibertyGroup timing_group(const std::string& where, const TimingGroup& timing,
                          TemplateSizes& sizes) {
  const bool constraint = is_constraint(timing.timing_type);
  LibertyGroup group = make_group("timing", {});
  add_simple(group, "related_pin", quoted(timing.related_pin));
  if (!constraint) add_simple(group, "timing_sense", word(liberty_name(timing.timing_sense)));
  add_simple(group, "timing_type", word(timing.timing_type));
  if (!timing.when.empty()) add_simple(group, "when", quoted(timing.when));
  if (!timing.sdf_cond.empty()) add_simple(group, "sdf_cond", quoted(timing.sdf_cond));
  std::size_t written = 0;
  if (constraint) {
    for (const char* table_name : constraint_order) {
      auto found = timing.tables.find(table_name);
      if (found == timing.tables.end()) continue;
      group.groups.push_back(table_group(where, table_name, found->second, sizes.constraint, true));
      ++written;
    }
    if (written != timing.tables.size())
      throw Error(where + ": " + timing.timing_type + " group holds a table other than rise_constraint and "
                          "fall_constraint");
  } else {
    for (const char* table_name : table_order) {
      auto found = timing.tables.find(table_name);
      if (found == timing.tables.end()) continue;
      group.groups.push_back(table_group(where, table_name, found->second, sizes.delay, false));
      ++written;
    }
    if (written != timing.tables.size())
      throw Error(where + ": timing group holds a table other than cell_rise, cell_fall, "
                          "rise_transition, fall_transition");
  }
  if (written == 0) throw Error(where + ": timing group without tables");
  return group;
}

LibertyGroup pin_group(const CellModel& cell, const PinModel& pin,
                       TemplateSizes& sizes) {
  std::string where = "cell " + cell.name + " pin " + pin.name;
  if (pin.direction != "input" && pin.direction != "output")
    throw Error(where + ": direction \"" + pin.direction + "\" is neither input nor output");
  if (!(pin.max_transition_ns > 0)) throw Error(where + ": no max_transition");
  LibertyGroup group = make_group("pin", {quoted(pin.name)});
  add_simple(group, "direction", word(pin.direction));
  if (pin.clock) add_simple(group, "clock", word("true"));
  add_simple(group, "related_power_pin", quoted(pin.related_power_pin));
  add_simple(group, "related_ground_pin", quoted(pin.related_ground_pin));
  add_simple(group, "max_transition", number(pin.max_transition_ns));
  if (pin.direction == "output") {
    if (pin.function.empty()) throw Error(where + ": output without function");
    if (!(pin.max_capacitance_pf > 0)) throw Error(where + ": output without max_capacitance");
    add_simple(group, "function", quoted(pin.function));
    add_simple(group, "max_capacitance", number(pin.max_capacitance_pf));
    for (const auto& timing : pin.timing) {
      if (is_constraint(timing.timing_type)) throw Error(where + ": a " + timing.timing_type + " group on an output");
      group.groups.push_back(timing_group(where + " related_pin " + timing.related_pin, timing,
                                          sizes));
    }
  } else {
    if (!(pin.rise_capacitance_pf > 0) || !(pin.fall_capacitance_pf > 0) || !(pin.capacitance_pf > 0))
      throw Error(where + ": input without capacitance, rise_capacitance and fall_capacitance");
    add_simple(group, "capacitance", number(pin.capacitance_pf));
    add_simple(group, "rise_capacitance", number(pin.rise_capacitance_pf));
    add_simple(group, "fall_capacitance", number(pin.fall_capacitance_pf));
    for (const auto& timing : pin.timing) {
      if (!is_constraint(timing.timing_type))
        throw Error(where + ": a " + timing.timing_type + " group on an input, where only setup_rising and "
                            "hold_rising are written");
      group.groups.push_back(timing_group(where + " related_pin " + timing.related_pin, timing, sizes));
    }
  }
  return group;
}

std::string pg_voltage_name(const PgPin& pg) {
  return pg.voltage_name.empty() ? pg.name : pg.voltage_name;
}

// Supply of a pg pin at the corner: power and nwell at vdd, ground and pwell at 0
double pg_voltage(const PgPin& pg, const Corner& corner, const std::string& cell_name) {
  if (pg.pg_type == "primary_power" || pg.pg_type == "nwell") return corner.vdd_v;
  if (pg.pg_type == "primary_ground" || pg.pg_type == "pwell") return 0.0;
  throw Error("cell " + cell_name + " pg_pin " + pg.name + ": unknown pg_type \"" + pg.pg_type +
              "\"");
}

LibertyGroup cell_group(const CellModel& cell, TemplateSizes& sizes) {
  if (cell.name.empty()) throw Error("cell model without a name");
  if (!(cell.area_um2 > 0)) throw Error("cell " + cell.name + ": no area");
  if (cell.pins.empty()) throw Error("cell " + cell.name + ": no pins");
  LibertyGroup group = make_group("cell", {quoted(cell.name)});
  add_simple(group, "area", number(cell.area_um2));
  if (cell.has_ff) {
    const FfModel& ff = cell.ff;
    if (ff.state_variable.empty() || ff.inverted_variable.empty() || ff.clocked_on.empty() || ff.next_state.empty())
      throw Error("cell " + cell.name + ": ff group without its variables, clocked_on or next_state");
    LibertyGroup ff_group = make_group("ff", {quoted(ff.state_variable), quoted(ff.inverted_variable)});
    add_simple(ff_group, "clocked_on", quoted(ff.clocked_on));
    add_simple(ff_group, "next_state", quoted(ff.next_state));
    if (!ff.clear.empty()) add_simple(ff_group, "clear", quoted(ff.clear));
    group.groups.push_back(std::move(ff_group));
  }
  for (const auto& pg : cell.pg_pins) {
    LibertyGroup pg_group = make_group("pg_pin", {quoted(pg.name)});
    add_simple(pg_group, "pg_type", word(pg.pg_type));
    add_simple(pg_group, "voltage_name", quoted(pg_voltage_name(pg)));
    group.groups.push_back(std::move(pg_group));
  }
  for (const auto& pin : cell.pins) group.groups.push_back(pin_group(cell, pin, sizes));
  return group;
}

std::string index_placeholder(std::size_t size) {
  std::string text;
  for (std::size_t i = 1; i <= size; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
  return text;
}

}  // namespace

std::string liberty_number_text(double number) {
  if (!std::isfinite(number)) throw Error("cannot write a non-finite number to Liberty");
  return fmt::format("{:.8g}", number);
}

std::string delay_template_name(std::size_t index_1_size, std::size_t index_2_size) {
  return "delay_template_" + std::to_string(index_1_size) + "x" + std::to_string(index_2_size);
}

std::string constraint_template_name(std::size_t index_1_size, std::size_t index_2_size) {
  return "constraint_template_" + std::to_string(index_1_size) + "x" + std::to_string(index_2_size);
}

LibertyGroup liberty_library(const std::string& library_name, const LibertyHeader& header,
                             const Corner& corner, const std::vector<CellModel>& cells) {
  if (library_name.empty()) throw Error("Liberty library without a name");
  if (corner.name.empty()) throw Error("corner without a name");
  if (cells.empty()) throw Error("library " + library_name + " without cells");
  LibertyGroup library = make_group("library", {word(library_name)});

  // Units and thresholds, as the kit states them
  add_simple(library, "delay_model", word(header.delay_model));
  add_simple(library, "time_unit", quoted(header.time_unit));
  add_simple(library, "voltage_unit", quoted(header.voltage_unit));
  add_simple(library, "current_unit", quoted(header.current_unit));
  add_simple(library, "pulling_resistance_unit", quoted(header.pulling_resistance_unit));
  add_simple(library, "leakage_power_unit", quoted(header.leakage_power_unit));
  add_complex(library, "capacitive_load_unit",
              {number(header.capacitive_load_unit_value), word(header.capacitive_load_unit_name)});
  add_simple(library, "input_threshold_pct_rise", number(header.input_threshold_pct_rise));
  add_simple(library, "input_threshold_pct_fall", number(header.input_threshold_pct_fall));
  add_simple(library, "output_threshold_pct_rise", number(header.output_threshold_pct_rise));
  add_simple(library, "output_threshold_pct_fall", number(header.output_threshold_pct_fall));
  add_simple(library, "slew_lower_threshold_pct_rise",
             number(header.slew_lower_threshold_pct_rise));
  add_simple(library, "slew_lower_threshold_pct_fall",
             number(header.slew_lower_threshold_pct_fall));
  add_simple(library, "slew_upper_threshold_pct_rise",
             number(header.slew_upper_threshold_pct_rise));
  add_simple(library, "slew_upper_threshold_pct_fall",
             number(header.slew_upper_threshold_pct_fall));
  add_simple(library, "slew_derate_from_library", number(header.slew_derate_from_library));

  // Corner
  add_simple(library, "nom_process", number(1.0));
  add_simple(library, "nom_voltage", number(corner.vdd_v));
  add_simple(library, "nom_temperature", number(corner.temperature_c));
  add_simple(library, "default_operating_conditions", word(corner.name));

  // Supplies of every pg pin
  std::map<std::string, double> voltages;
  for (const auto& cell : cells)
    for (const auto& pg : cell.pg_pins) {
      double volts = pg_voltage(pg, corner, cell.name);
      auto [slot, inserted] = voltages.emplace(pg_voltage_name(pg), volts);
      if (!inserted && slot->second != volts)
        throw Error("voltage_name " + slot->first + " is given two voltages");
      if (inserted) add_complex(library, "voltage_map", {word(slot->first), number(volts)});
    }

  LibertyGroup conditions = make_group("operating_conditions", {word(corner.name)});
  add_simple(conditions, "process", number(1.0));
  add_simple(conditions, "voltage", number(corner.vdd_v));
  add_simple(conditions, "temperature", number(corner.temperature_c));
  library.groups.push_back(std::move(conditions));

  // Cells first, so that their table sizes name the templates
  TemplateSizes sizes;
  std::vector<LibertyGroup> cell_groups;
  std::set<std::string> names;
  for (const auto& cell : cells) {
    if (!names.insert(cell.name).second) throw Error("cell " + cell.name + " given twice");
    cell_groups.push_back(cell_group(cell, sizes));
  }
  for (const auto& [rows, columns] : sizes.delay) {
    LibertyGroup table_template =
        make_group("lu_table_template", {word(delay_template_name(rows, columns))});
    add_simple(table_template, "variable_1", word("input_net_transition"));
    add_simple(table_template, "variable_2", word("total_output_net_capacitance"));
    add_complex(table_template, "index_1", {quoted(index_placeholder(rows))});
    add_complex(table_template, "index_2", {quoted(index_placeholder(columns))});
    library.groups.push_back(std::move(table_template));
  }
  for (const auto& [rows, columns] : sizes.constraint) {
    LibertyGroup table_template =
        make_group("lu_table_template", {word(constraint_template_name(rows, columns))});
    add_simple(table_template, "variable_1", word("related_pin_transition"));
    add_simple(table_template, "variable_2", word("constrained_pin_transition"));
    add_complex(table_template, "index_1", {quoted(index_placeholder(rows))});
    add_complex(table_template, "index_2", {quoted(index_placeholder(columns))});
    library.groups.push_back(std::move(table_template));
  }
  for (auto& group : cell_groups) library.groups.push_back(std::move(group));
  return library;
}

void write_cell_liberty(const std::string& path, const std::string& library_name,
                        const std::string& provenance, const LibertyHeader& header,
                        const Corner& corner, const CellModel& cell) {
  write_liberty_file(path, liberty_library(library_name, header, corner, {cell}), provenance);
}

}  // namespace ct
