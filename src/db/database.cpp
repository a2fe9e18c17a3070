// ---------------------------------------------------------------------------
// database.cpp - per-cell measurement database in JSON
// ---------------------------------------------------------------------------
#include "db/database.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

namespace ct {

using nlohmann::json;

namespace {

// Relative tolerance of a pushout limit against its reference
constexpr double kPrintedLimitTolerance = 1e-5;

// nlohmann converts true to 1.0 and 3.5 to 3; a database holds neither, so
// numbers and counts are checked by their JSON type first
struct FieldError : Error {
  using Error::Error;
};

double number_at(const json& node, const char* key) {
  const json& value = node.at(key);
  if (!value.is_number()) throw FieldError(std::string("\"") + key + "\" is not a number: " + value.dump());
  return value.get<double>();
}

int count_at(const json& node, const char* key) {
  const json& value = node.at(key);
  if (!value.is_number_integer()) throw FieldError(std::string("\"") + key + "\" is not a whole number: " + value.dump());
  return value.get<int>();
}

std::vector<double> numbers_at(const json& node, const char* key) {
  const json& value = node.at(key);
  if (!value.is_array()) throw FieldError(std::string("\"") + key + "\" is not an array: " + value.dump());
  std::vector<double> numbers;
  for (const json& item : value) {
    if (!item.is_number()) throw FieldError(std::string("\"") + key + "\" holds a value that is not a number: " + item.dump());
    numbers.push_back(item.get<double>());
  }
  return numbers;
}

json table_to_json(const Table2D& table) {
  return {{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

Table2D table_from_json(const json& node) {
  Table2D table;
  table.index_1 = numbers_at(node, "index_1");
  table.index_2 = numbers_at(node, "index_2");
  table.values = numbers_at(node, "values");
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw Error("database table holds " + std::to_string(table.values.size()) +
                " values for a " + std::to_string(table.index_1.size()) + " x " +
                std::to_string(table.index_2.size()) + " grid");
  return table;
}

json tables_to_json(const std::map<std::string, Table2D>& tables) {
  json node = json::object();
  for (const auto& [name, table] : tables) node[name] = table_to_json(table);
  return node;
}

std::map<std::string, Table2D> tables_from_json(const json& node) {
  std::map<std::string, Table2D> tables;
  for (const auto& [name, table] : node.items()) tables[name] = table_from_json(table);
  return tables;
}

json timing_to_json(const TimingGroup& group) {
  return {{"related_pin", group.related_pin},
          {"timing_sense", liberty_name(group.timing_sense)},
          {"timing_type", group.timing_type},
          {"when", group.when},
          {"sdf_cond", group.sdf_cond},
          {"tables", tables_to_json(group.tables)}};
}

TimingGroup timing_from_json(const json& node) {
  TimingGroup group;
  group.related_pin = node.at("related_pin").get<std::string>();
  group.timing_sense = timing_sense_from_liberty(node.at("timing_sense").get<std::string>());
  group.timing_type = node.at("timing_type").get<std::string>();
  group.when = node.at("when").get<std::string>();
  group.sdf_cond = node.at("sdf_cond").get<std::string>();
  group.tables = tables_from_json(node.at("tables"));
  return group;
}

json model_to_json(const CellModel& model) {
  json pg_pins = json::array();
  for (const auto& pg : model.pg_pins)
    pg_pins.push_back({{"name", pg.name}, {"pg_type", pg.pg_type}, {"voltage_name", pg.voltage_name}});
  json pins = json::array();
  for (const auto& pin : model.pins) {
    json timing = json::array();
    for (const auto& group : pin.timing) timing.push_back(timing_to_json(group));
    pins.push_back({{"name", pin.name},
                    {"direction", pin.direction},
                    {"function", pin.function},
                    {"clock", pin.clock},
                    {"max_transition_ns", pin.max_transition_ns},
                    {"max_capacitance_pf", pin.max_capacitance_pf},
                    {"capacitance_pf", pin.capacitance_pf},
                    {"rise_capacitance_pf", pin.rise_capacitance_pf},
                    {"fall_capacitance_pf", pin.fall_capacitance_pf},
                    {"related_power_pin", pin.related_power_pin},
                    {"related_ground_pin", pin.related_ground_pin},
                    {"timing", timing}});
  }
  json ff = nullptr;
  if (model.has_ff)
    ff = {{"state_variable", model.ff.state_variable},
          {"inverted_variable", model.ff.inverted_variable},
          {"clocked_on", model.ff.clocked_on},
          {"next_state", model.ff.next_state},
          {"clear", model.ff.clear}};
  return {{"name", model.name}, {"area_um2", model.area_um2}, {"pg_pins", pg_pins}, {"pins", pins}, {"ff", ff}};
}

CellModel model_from_json(const json& node) {
  CellModel model;
  model.name = node.at("name").get<std::string>();
  model.area_um2 = number_at(node, "area_um2");
  for (const auto& pg : node.at("pg_pins"))
    model.pg_pins.push_back({pg.at("name").get<std::string>(), pg.at("pg_type").get<std::string>(),
                             pg.at("voltage_name").get<std::string>()});
  for (const auto& item : node.at("pins")) {
    PinModel pin;
    pin.name = item.at("name").get<std::string>();
    pin.direction = item.at("direction").get<std::string>();
    pin.function = item.at("function").get<std::string>();
    pin.clock = item.at("clock").get<bool>();
    pin.max_transition_ns = number_at(item, "max_transition_ns");
    pin.max_capacitance_pf = number_at(item, "max_capacitance_pf");
    pin.capacitance_pf = number_at(item, "capacitance_pf");
    pin.rise_capacitance_pf = number_at(item, "rise_capacitance_pf");
    pin.fall_capacitance_pf = number_at(item, "fall_capacitance_pf");
    pin.related_power_pin = item.at("related_power_pin").get<std::string>();
    pin.related_ground_pin = item.at("related_ground_pin").get<std::string>();
    for (const auto& group : item.at("timing")) pin.timing.push_back(timing_from_json(group));
    model.pins.push_back(pin);
  }
  const json& ff = node.at("ff");
  if (!ff.is_null()) {
    if (!ff.is_object()) throw FieldError("\"ff\" is neither null nor a group: " + ff.dump());
    model.has_ff = true;
    model.ff.state_variable = ff.at("state_variable").get<std::string>();
    model.ff.inverted_variable = ff.at("inverted_variable").get<std::string>();
    model.ff.clocked_on = ff.at("clocked_on").get<std::string>();
    model.ff.next_state = ff.at("next_state").get<std::string>();
    model.ff.clear = ff.at("clear").get<std::string>();
    if (model.ff.clocked_on.empty() || model.ff.next_state.empty())
      throw FieldError("\"ff\" has no clocked_on or next_state");
  }
  return model;
}

json check_to_json(const MidpointCheck& check) {
  return {{"related_pin", check.related_pin},
          {"output_pin", check.output_pin},
          {"when", check.when},
          {"table", check.table},
          {"slew_ns", check.slew_ns},
          {"load_pf", check.load_pf},
          {"table_ns", check.table_ns},
          {"direct_ns", check.direct_ns},
          {"allowed_ns", check.allowed_ns},
          {"round", check.round}};
}

json edge_to_json(const EdgeCapacitanceRecord& edge) {
  return {{"capacitance_pf", edge.capacitance_pf},
          {"charge_capacitance_pf", edge.charge_capacitance_pf},
          {"low_ff", edge.low_ff},
          {"high_ff", edge.high_ff},
          {"steps", edge.steps}};
}

EdgeCapacitanceRecord edge_from_json(const json& node) {
  EdgeCapacitanceRecord edge;
  edge.capacitance_pf = number_at(node, "capacitance_pf");
  edge.charge_capacitance_pf = number_at(node, "charge_capacitance_pf");
  edge.low_ff = number_at(node, "low_ff");
  edge.high_ff = number_at(node, "high_ff");
  edge.steps = count_at(node, "steps");
  if (!(edge.capacitance_pf > 0) || !(edge.low_ff < edge.high_ff))
    throw FieldError("input capacitance " + std::to_string(edge.capacitance_pf) + " pF in [" +
                std::to_string(edge.low_ff) + ", " + std::to_string(edge.high_ff) + "] fF is no search result");
  return edge;
}

MidpointCheck check_from_json(const json& node) {
  MidpointCheck check;
  check.related_pin = node.at("related_pin").get<std::string>();
  check.output_pin = node.at("output_pin").get<std::string>();
  check.when = node.at("when").get<std::string>();
  check.table = node.at("table").get<std::string>();
  check.slew_ns = number_at(node, "slew_ns");
  check.load_pf = number_at(node, "load_pf");
  check.table_ns = number_at(node, "table_ns");
  check.direct_ns = number_at(node, "direct_ns");
  check.allowed_ns = number_at(node, "allowed_ns");
  check.round = count_at(node, "round");
  return check;
}

// Constraint points

std::string point_name(const ConstraintPointRecord& point) {
  return "constraint point " + point.pin + " " + point.timing_type + " of related_pin " + point.related_pin + " " +
         point.constraint;
}

std::string word_at(const json& node, const char* key, const std::vector<std::string>& words) {
  const std::string word = node.at(key).get<std::string>();
  for (const auto& known : words)
    if (word == known) return word;
  std::string list;
  for (const auto& known : words) list += (list.empty() ? "" : " or ") + known;
  throw FieldError(std::string("\"") + key + "\" \"" + word + "\" is not " + list);
}

std::optional<double> optional_number_at(const json& node, const char* key) {
  if (node.at(key).is_null()) return std::nullopt;
  return number_at(node, key);
}

json bound_to_json(const std::optional<CriterionBoundRecord>& bound) {
  if (!bound) return nullptr;
  return {{"how", bound->how},
          {"bound_ns", bound->bound_ns},
          {"clk_q_ns", bound->clk_q_ns},
          {"window_low_ns", bound->window_low_ns},
          {"window_high_ns", bound->window_high_ns},
          {"steps", bound->steps}};
}

std::optional<CriterionBoundRecord> bound_from_json(const json& node, const char* key) {
  const json& item = node.at(key);
  if (item.is_null()) return std::nullopt;
  CriterionBoundRecord bound;
  bound.how = word_at(item, "how", {"searched", "continued", "agreed"});
  bound.bound_ns = number_at(item, "bound_ns");
  bound.clk_q_ns = number_at(item, "clk_q_ns");
  bound.window_low_ns = number_at(item, "window_low_ns");
  bound.window_high_ns = number_at(item, "window_high_ns");
  bound.steps = count_at(item, "steps");
  return bound;
}

void check_finite(const json& item, const std::string& name) {
  for (const auto& [key, value] : item.items()) {
    if (value.is_number_float() && !std::isfinite(value.get<double>())) throw Error(name + ": " + key + " is not finite");
    if (value.is_object()) check_finite(value, name + " " + key);
  }
}

json point_to_json(const ConstraintPointRecord& point) {
  json item = {{"pin", point.pin},
               {"related_pin", point.related_pin},
               {"timing_type", point.timing_type},
               {"constraint", point.constraint},
               {"related_pin_transition_ns", point.related_pin_transition_ns},
               {"constrained_pin_transition_ns", point.constrained_pin_transition_ns},
               {"q_load_pf", point.q_load_pf},
               {"pushout_pct", point.pushout_pct},
               {"reference_offset_ns", point.reference_offset_ns},
               {"reference_moves", point.reference_moves},
               {"reference_clk_q_ns", point.reference_clk_q_ns},
               {"pushout_limit_ns", point.pushout_limit_ns},
               {"pushout", bound_to_json(point.pushout)},
               {"pass_fail", bound_to_json(point.pass_fail)},
               {"resolution_ns", point.resolution_ns},
               {"liberty_criterion", point.liberty_criterion},
               {"kit_ns", point.kit_ns ? json(*point.kit_ns) : json(nullptr)},
               {"kit_violation_delay_degrade_pct", point.kit_violation_delay_degrade_pct
                                                       ? json(*point.kit_violation_delay_degrade_pct)
                                                       : json(nullptr)}};
  check_finite(item, point_name(point));
  return item;
}

ConstraintPointRecord point_from_json(const json& node) {
  ConstraintPointRecord point;
  point.pin = node.at("pin").get<std::string>();
  point.related_pin = node.at("related_pin").get<std::string>();
  point.timing_type = word_at(node, "timing_type", {"setup_rising", "hold_rising"});
  point.constraint = word_at(node, "constraint", {"rise_constraint", "fall_constraint"});
  point.related_pin_transition_ns = number_at(node, "related_pin_transition_ns");
  point.constrained_pin_transition_ns = number_at(node, "constrained_pin_transition_ns");
  point.q_load_pf = number_at(node, "q_load_pf");
  point.pushout_pct = number_at(node, "pushout_pct");
  point.reference_offset_ns = number_at(node, "reference_offset_ns");
  point.reference_moves = count_at(node, "reference_moves");
  point.reference_clk_q_ns = number_at(node, "reference_clk_q_ns");
  point.pushout_limit_ns = number_at(node, "pushout_limit_ns");
  point.pushout = bound_from_json(node, "pushout");
  point.pass_fail = bound_from_json(node, "pass_fail");
  point.resolution_ns = number_at(node, "resolution_ns");
  point.liberty_criterion = word_at(node, "liberty_criterion", {"pushout", "pass_fail"});
  point.kit_ns = optional_number_at(node, "kit_ns");
  point.kit_violation_delay_degrade_pct = optional_number_at(node, "kit_violation_delay_degrade_pct");

  // Consistency, to the six significant digits that the deck prints both figures with
  const double limit_ns = point.reference_clk_q_ns * (1 + point.pushout_pct / 100);
  if (!(std::fabs(point.pushout_limit_ns - limit_ns) <= kPrintedLimitTolerance * std::fabs(limit_ns)))
    throw FieldError(fmt::format("{}: pushout_limit_ns {} is not reference_clk_q_ns {} * (1 + pushout_pct {} / 100) = {}",
                                 point_name(point), point.pushout_limit_ns, point.reference_clk_q_ns,
                                 point.pushout_pct, limit_ns));
  if (!(point.resolution_ns > 0))
    throw FieldError(fmt::format("{}: resolution_ns {} is not positive", point_name(point), point.resolution_ns));
  try {
    point.liberty();
  } catch (const Error& error) {
    throw FieldError(error.what());
  }

  // Each bound inside its window, and the reference beyond every window
  const std::pair<const char*, const std::optional<CriterionBoundRecord>*> searches[] = {
      {"pushout", &point.pushout}, {"pass_fail", &point.pass_fail}};
  for (const auto& [search, bound] : searches) {
    if (!*bound) continue;
    const CriterionBoundRecord& figures = **bound;
    if (figures.steps < 1)
      throw FieldError(fmt::format("{}: {} steps {} is fewer than one", point_name(point), search, figures.steps));
    if (!(figures.window_low_ns < figures.bound_ns && figures.bound_ns <= figures.window_high_ns))
      throw FieldError(fmt::format("{}: {} bound_ns {} lies outside its window ({}, {}] ns", point_name(point),
                                   search, figures.bound_ns, figures.window_low_ns, figures.window_high_ns));
    if (!(point.reference_offset_ns > figures.window_high_ns))
      throw FieldError(fmt::format("{}: reference_offset_ns {} does not lie beyond the {} window's high end {} ns",
                                   point_name(point), point.reference_offset_ns, search, figures.window_high_ns));
  }
  return point;
}

// Constraint tables

json check_record_to_json(const ConstraintCheckRecord& check) {
  return {{"related_pin_transition_ns", check.related_pin_transition_ns},
          {"constrained_pin_transition_ns", check.constrained_pin_transition_ns},
          {"table_ns", check.table_ns},
          {"direct_ns", check.direct_ns},
          {"allowed_ns", check.allowed_ns},
          {"round", check.round},
          {"other_ns", check.other_ns ? json(*check.other_ns) : json(nullptr)}};
}

ConstraintCheckRecord check_record_from_json(const json& node) {
  ConstraintCheckRecord check;
  check.related_pin_transition_ns = number_at(node, "related_pin_transition_ns");
  check.constrained_pin_transition_ns = number_at(node, "constrained_pin_transition_ns");
  check.table_ns = number_at(node, "table_ns");
  check.direct_ns = number_at(node, "direct_ns");
  check.allowed_ns = number_at(node, "allowed_ns");
  check.round = count_at(node, "round");
  check.other_ns = optional_number_at(node, "other_ns");
  if (!(check.allowed_ns > 0)) throw FieldError(fmt::format("constraint check: allowed_ns {} is not positive", check.allowed_ns));
  return check;
}

json constraint_table_to_json(const ConstraintTableRecord& table) {
  json entries = json::array(), centres = json::array(), judging = json::array();
  for (const auto& entry : table.entries) entries.push_back(point_to_json(entry));
  for (const auto& check : table.centres) centres.push_back(check_record_to_json(check));
  for (const auto& check : table.judging) judging.push_back(check_record_to_json(check));
  json item = {{"pin", table.pin},
               {"related_pin", table.related_pin},
               {"timing_type", table.timing_type},
               {"constraint", table.constraint},
               {"liberty_criterion", table.liberty_criterion},
               {"settled", table.settled},
               {"table", table_to_json(table.table)},
               {"entries", entries},
               {"centres", centres},
               {"judging", judging},
               {"added_points", table.added_points},
               {"missed", table.missed},
               {"miss", table.miss}};
  check_finite(item, "constraint table " + table.pin + " " + table.timing_type + " " + table.constraint);
  return item;
}

ConstraintTableRecord constraint_table_from_json(const json& node) {
  ConstraintTableRecord table;
  table.pin = node.at("pin").get<std::string>();
  table.related_pin = node.at("related_pin").get<std::string>();
  table.timing_type = word_at(node, "timing_type", {"setup_rising", "hold_rising"});
  table.constraint = word_at(node, "constraint", {"rise_constraint", "fall_constraint"});
  table.liberty_criterion = word_at(node, "liberty_criterion", {"pushout", "pass_fail"});
  table.settled = node.at("settled").get<bool>();
  table.table = table_from_json(node.at("table"));
  for (const auto& item : node.at("entries")) table.entries.push_back(point_from_json(item));
  for (const auto& item : node.at("centres")) table.centres.push_back(check_record_from_json(item));
  for (const auto& item : node.at("judging")) table.judging.push_back(check_record_from_json(item));
  table.added_points = node.at("added_points").get<std::vector<std::string>>();
  table.missed = node.at("missed").get<bool>();
  table.miss = node.at("miss").get<std::string>();
  const std::string name = "constraint table " + table.pin + " " + table.timing_type + " " + table.constraint;

  // Every entry once, in row-major order, with the table's value
  const std::size_t columns = table.table.index_2.size();
  if (table.entries.size() != table.table.values.size())
    throw FieldError(fmt::format("{}: {} entries for {} table values", name, table.entries.size(),
                                 table.table.values.size()));
  for (std::size_t index = 0; index < table.entries.size(); ++index) {
    const ConstraintPointRecord& entry = table.entries[index];
    const std::size_t row = index / columns, column = index % columns;
    if (entry.related_pin_transition_ns != table.table.index_1[row] ||
        entry.constrained_pin_transition_ns != table.table.index_2[column] || entry.pin != table.pin ||
        entry.timing_type != table.timing_type || entry.constraint != table.constraint ||
        entry.liberty_criterion != table.liberty_criterion)
      throw FieldError(fmt::format("{}: entry {} is not the table's entry ({}, {})", name, index,
                                   table.table.index_1[row], table.table.index_2[column]));
    if (entry.liberty().bound_ns != table.table.values[index])
      throw FieldError(fmt::format("{}: value {} at ({}, {}) is not its entry's bound {}", name,
                                   table.table.values[index], table.table.index_1[row], table.table.index_2[column],
                                   entry.liberty().bound_ns));
  }
  if (table.missed && table.miss.empty()) throw FieldError(name + ": missed without saying what missed");
  if (!table.missed && table.miss.size()) throw FieldError(name + ": a miss is given but missed is false");
  if (!table.missed)
    for (const auto& check : table.judging)
      if (!check.passed())
        throw FieldError(fmt::format("{}: judging pair ({}, {}) misses by {} ps, yet the table is not missed", name,
                                     check.related_pin_transition_ns, check.constrained_pin_transition_ns,
                                     1000 * std::fabs(check.table_ns - check.direct_ns)));
  return table;
}

}  // namespace

void write_database(const CellRecord& record, const std::string& path) {
  json states = json::array();
  for (const auto& state : record.states)
    states.push_back({{"related_pin", state.related_pin},
                      {"output_pin", state.output_pin},
                      {"timing_sense", liberty_name(state.sense)},
                      {"when", state.when},
                      {"sdf_cond", state.sdf_cond},
                      {"deck_hash", state.deck_hash},
                      {"timing_type", state.timing_type},
                      {"tables", tables_to_json(state.tables)}});
  json midpoints = json::array();
  for (const auto& check : record.midpoints) midpoints.push_back(check_to_json(check));
  json settled = json::array();
  for (const auto& [related_pin, output_pin] : record.settled)
    settled.push_back({{"related_pin", related_pin}, {"output_pin", output_pin}});
  json input_capacitance = json::array();
  for (const auto& pin : record.input_capacitance)
    input_capacitance.push_back({{"pin", pin.pin},
                                 {"when", pin.when},
                                 {"rise", edge_to_json(pin.rise)},
                                 {"fall", edge_to_json(pin.fall)},
                                 {"deck_hash", pin.deck_hash}});
  json constraint_points = json::array();
  for (const auto& point : record.constraint_points) constraint_points.push_back(point_to_json(point));
  json constraint_tables = json::array();
  for (const auto& table : record.constraint_tables) constraint_tables.push_back(constraint_table_to_json(table));
  json unseen = json::array();
  for (const auto& check : record.unseen) {
    json item = check_to_json(check.point);
    item["regression_ns"] = check.has_regression ? json(check.regression_ns) : json(nullptr);
    unseen.push_back(item);
  }
  json worst_miss = nullptr;
  if (record.missed) {
    worst_miss = check_to_json(record.worst_miss);
    worst_miss["bound_ns"] = record.worst_miss_bound_ns;
  }
  const Corner& corner = record.corner;
  json root = {{"cell", record.cell},
               {"kind", record.kind},
               {"corner", {{"name", corner.name},
                           {"process", corner.process},
                           {"vdd_v", corner.vdd_v},
                           {"temperature_c", corner.temperature_c},
                           {"kit_lib", corner.kit_lib},
                           {"grid_lib", corner.grid_lib}}},
               {"netlist", record.netlist},
               {"provenance", record.provenance},
               {"model", model_to_json(record.model)},
               {"states", states},
               {"added_points", record.added_points},
               {"settled_grids", settled},
               {"midpoints", midpoints},
               {"input_capacitance", input_capacitance},
               {"constraint_points", constraint_points},
               {"constraint_tables", constraint_tables},
               {"unseen", unseen},
               {"unseen_rounds", record.unseen_rounds},
               {"missed", record.missed},
               {"miss_check", record.missed ? json(record.miss_check) : json(nullptr)},
               {"worst_miss", worst_miss}};

  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  // Written beside and renamed, so a failed run never leaves half a file
  const std::string partial = path + ".partial";
  {
    std::ofstream out(partial);
    if (!out) throw Error("can't write database " + partial);
    out << root.dump(1) << "\n";
    if (!out) throw Error("can't write database " + partial);
  }
  std::filesystem::rename(partial, path);
}

CellRecord read_database(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("can't read database " + path);
  json root;
  try {
    root = json::parse(in);
    CellRecord record;
    record.cell = root.at("cell").get<std::string>();
    record.kind = root.at("kind").get<std::string>();
    const json& corner = root.at("corner");
    record.corner.name = corner.at("name").get<std::string>();
    record.corner.process = corner.at("process").get<std::string>();
    record.corner.vdd_v = number_at(corner, "vdd_v");
    record.corner.temperature_c = number_at(corner, "temperature_c");
    record.corner.kit_lib = corner.at("kit_lib").get<std::string>();
    record.corner.grid_lib = corner.at("grid_lib").get<std::string>();
    record.netlist = root.at("netlist").get<std::string>();
    record.provenance = root.at("provenance").get<std::string>();
    record.model = model_from_json(root.at("model"));
    for (const auto& item : root.at("states")) {
      StateRecord state;
      state.related_pin = item.at("related_pin").get<std::string>();
      state.output_pin = item.at("output_pin").get<std::string>();
      state.sense = timing_sense_from_liberty(item.at("timing_sense").get<std::string>());
      state.when = item.at("when").get<std::string>();
      state.sdf_cond = item.at("sdf_cond").get<std::string>();
      state.deck_hash = item.at("deck_hash").get<std::string>();
      state.timing_type = item.at("timing_type").get<std::string>();
      if (state.timing_type != "combinational" && state.timing_type != "rising_edge" && state.timing_type != "clear")
        throw FieldError("state timing_type \"" + state.timing_type + "\" is not combinational, rising_edge or clear");
      state.tables = tables_from_json(item.at("tables"));
      record.states.push_back(state);
    }
    record.added_points = root.at("added_points").get<std::vector<std::string>>();

    // Settled pairs, each a pair of the states
    const json& settled = root.at("settled_grids");
    if (!settled.is_array()) throw FieldError("\"settled_grids\" is not an array: " + settled.dump());
    for (const auto& item : settled) {
      const std::pair<std::string, std::string> pins{item.at("related_pin").get<std::string>(),
                                                     item.at("output_pin").get<std::string>()};
      if (std::find(record.settled.begin(), record.settled.end(), pins) != record.settled.end())
        throw FieldError("settled grid " + pins.first + " -> " + pins.second + " is listed twice");
      bool measured = false;
      for (const auto& state : record.states)
        measured = measured || (state.related_pin == pins.first && state.output_pin == pins.second);
      if (!measured)
        throw FieldError("settled grid " + pins.first + " -> " + pins.second + " is no pair of the states");
      record.settled.push_back(pins);
    }
    for (const auto& item : root.at("midpoints")) record.midpoints.push_back(check_from_json(item));
    for (const auto& item : root.at("input_capacitance")) {
      PinCapacitanceRecord pin;
      pin.pin = item.at("pin").get<std::string>();
      pin.when = item.at("when").get<std::string>();
      pin.rise = edge_from_json(item.at("rise"));
      pin.fall = edge_from_json(item.at("fall"));
      pin.deck_hash = item.at("deck_hash").get<std::string>();
      record.input_capacitance.push_back(pin);
    }
    const json& constraint_points = root.at("constraint_points");
    if (!constraint_points.is_array())
      throw FieldError("\"constraint_points\" is not an array: " + constraint_points.dump());
    for (const auto& item : constraint_points) record.constraint_points.push_back(point_from_json(item));
    const json& constraint_tables = root.at("constraint_tables");
    if (!constraint_tables.is_array())
      throw FieldError("\"constraint_tables\" is not an array: " + constraint_tables.dump());
    for (const auto& item : constraint_tables) record.constraint_tables.push_back(constraint_table_from_json(item));
    for (const auto& item : root.at("unseen")) {
      UnseenCheck check;
      check.point = check_from_json(item);
      const json& regression = item.at("regression_ns");
      check.has_regression = !regression.is_null();
      if (check.has_regression) check.regression_ns = number_at(item, "regression_ns");
      record.unseen.push_back(check);
    }
    record.unseen_rounds = count_at(root, "unseen_rounds");

    // Measured miss
    record.missed = root.at("missed").get<bool>();
    const json& worst_miss = root.at("worst_miss");
    if (record.missed != worst_miss.is_object())
      throw Error("database " + path + ": missed is " + (record.missed ? "true" : "false") + " but worst_miss is " +
                  (worst_miss.is_null() ? "null" : worst_miss.type_name()));
    const json& miss_check = root.at("miss_check");
    if (record.missed) {
      record.miss_check = miss_check.get<std::string>();
      if (record.miss_check != "midpoint" && record.miss_check != "unseen")
        throw Error("database " + path + ": miss_check \"" + record.miss_check + "\" is not midpoint or unseen");
      record.worst_miss = check_from_json(worst_miss);
      record.worst_miss_bound_ns = number_at(worst_miss, "bound_ns");
      if (!(record.worst_miss.allowed_ns > 0) || !(record.worst_miss_bound_ns > 0))
        throw Error("database " + path + ": worst_miss has allowed_ns " + std::to_string(record.worst_miss.allowed_ns) +
                    " and bound_ns " + std::to_string(record.worst_miss_bound_ns) + "; both must be positive");
      if (record.worst_miss.passed())
        throw Error("database " + path + ": worst_miss is within its allowed_ns, so it is no miss");
    } else if (!miss_check.is_null()) {
      throw Error("database " + path + ": miss_check is set but missed is false");
    }
    return record;
  } catch (const nlohmann::json::exception& error) {
    throw Error("database " + path + ": " + error.what());
  } catch (const FieldError& error) {
    throw Error("database " + path + ": " + error.what());
  }
}

DatabaseGrids read_database_grids(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("can't read database " + path);
  try {
    const json root = json::parse(in);
    DatabaseGrids database;
    database.cell = root.at("cell").get<std::string>();
    database.kind = root.at("kind").get<std::string>();
    database.corner = root.at("corner").at("name").get<std::string>();
    database.provenance = root.at("provenance").get<std::string>();
    database.missed = root.at("missed").get<bool>();
    const json& states = root.at("states");
    if (!states.is_array() || states.empty()) throw FieldError("\"states\" is no list of measured states");
    for (const auto& item : states) {
      const std::pair<std::string, std::string> pins{item.at("related_pin").get<std::string>(),
                                                     item.at("output_pin").get<std::string>()};
      const std::map<std::string, Table2D> tables = tables_from_json(item.at("tables"));
      if (tables.empty()) throw FieldError("a state of " + pins.first + " -> " + pins.second + " has no table");
      for (const auto& [name, table] : tables) {
        const Grid grid{table.index_1, table.index_2};
        auto known = database.grids.emplace(pins, grid).first;
        if (known->second.input_transition_ns != grid.input_transition_ns ||
            known->second.output_load_pf != grid.output_load_pf)
          throw FieldError(name + " of " + pins.first + " -> " + pins.second +
                           " lies on another grid than the pair's other tables");
      }
    }
    if (root.contains("constraint_tables"))
      for (const auto& item : root.at("constraint_tables")) {
        const std::array<std::string, 4> key = {item.at("pin").get<std::string>(), item.at("related_pin").get<std::string>(),
                                                item.at("timing_type").get<std::string>(),
                                                item.at("constraint").get<std::string>()};
        const Table2D table = table_from_json(item.at("table"));
        if (!database.constraint_grids.emplace(key, Grid{table.index_1, table.index_2}).second)
          throw FieldError("constraint table " + key[0] + " " + key[2] + " " + key[3] + " is given twice");
        if (item.at("missed").get<bool>() && database.constraint_miss.empty())
          database.constraint_miss = item.at("miss").get<std::string>();
      }
    return database;
  } catch (const nlohmann::json::exception& error) {
    throw Error("database " + path + ": " + error.what());
  } catch (const FieldError& error) {
    throw Error("database " + path + ": " + error.what());
  }
}

std::string describe_miss(const CellRecord& record) {
  const MidpointCheck& miss = record.worst_miss;
  const std::string where = record.miss_check == "unseen"
                                ? fmt::format("missed the bound at an unseen point in unseen round {}", miss.round)
                                : fmt::format("missed the refinement threshold after round {}", miss.round);
  return fmt::format("{}: {} -> {} {} when \"{}\" at slew {:.5g} ns, "
                     "load {:.5g} pF: table {:.2f} ps, ngspice {:.2f} ps, bound {:.2f} ps",
                     where, miss.related_pin, miss.output_pin, miss.table, miss.when, miss.slew_ns,
                     miss.load_pf, 1000 * miss.table_ns, 1000 * miss.direct_ns, 1000 * record.worst_miss_bound_ns);
}

bool any_miss(const CellRecord& record) {
  if (record.missed) return true;
  for (const auto& table : record.constraint_tables)
    if (table.missed) return true;
  return false;
}

std::string describe_misses(const CellRecord& record) {
  std::string text;
  if (record.missed) text = describe_miss(record);
  for (const auto& table : record.constraint_tables)
    if (table.missed) text += (text.empty() ? "" : "; ") + table.miss;
  return text;
}

}  // namespace ct
