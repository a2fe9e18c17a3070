// ---------------------------------------------------------------------------
// constraint_tables.cpp - setup and hold tables of a flop's data pin
// ---------------------------------------------------------------------------
#include "flow/constraint_tables.h"

#include <algorithm>
#include <optional>
#include <set>

#include <fmt/format.h>

#include "liberty/kit_reader.h"
#include "measure/constraint_refine.h"

namespace ct {

namespace {

const char* const kTimingTypes[] = {"setup_rising", "hold_rising"};

const Table2D& constraint_table(const KitConstraint& group, bool data_rises, const std::string& cell) {
  const std::optional<Table2D>& table = data_rises ? group.rise_constraint : group.fall_constraint;
  if (!table || table->index_1.empty() || table->index_2.empty())
    throw Error(cell + " pin " + group.pin + " " + group.timing_type + " has no " +
                (data_rises ? "rise_constraint" : "fall_constraint") + " table in the grid corner");
  return *table;
}

std::optional<double> kit_value(const Table2D& table, double clock_slew_ns, double data_slew_ns) {
  for (std::size_t row = 0; row < table.index_1.size(); ++row)
    for (std::size_t column = 0; column < table.index_2.size(); ++column)
      if (table.index_1[row] == clock_slew_ns && table.index_2[column] == data_slew_ns) return table.at(row, column);
  return std::nullopt;
}

}  // namespace

void check_constraint_table_names(const std::vector<std::string>& names) {
  for (const std::string& name : names)
    if (name != "setup_rising/rise_constraint" && name != "setup_rising/fall_constraint" &&
        name != "hold_rising/rise_constraint" && name != "hold_rising/fall_constraint")
      throw Error("constraint table " + name + " is none of setup_rising or hold_rising with rise_constraint or "
                  "fall_constraint");
}

SettledConstraintGrids settled_constraint_grids(const CellSetup& setup, const std::string& corner,
                                                const std::string& kind) {
  const std::string& cell = setup.control.cell.name;
  SettledConstraintGrids grids;
  for (const SettledConstraintGrid& settled : setup.control.cell.settled_constraint_grids) {
    if (settled.corner != corner || settled.kind != kind) continue;
    const KitConstraint& group = setup.grid_cell.constraint(settled.pin, settled.related_pin, settled.timing_type);
    const Table2D& shipped = constraint_table(group, settled.constraint == "rise_constraint", cell);
    const std::pair<const char*, std::pair<const std::vector<double>*, const std::vector<double>*>> axes[] = {
        {"index_1", {&settled.index_1, &shipped.index_1}}, {"index_2", {&settled.index_2, &shipped.index_2}}};
    for (const auto& [name, pair] : axes)
      for (double end : {pair.second->front(), pair.second->back()})
        if (std::find(pair.first->begin(), pair.first->end(), end) == pair.first->end())
          throw Error(fmt::format("{}: settled_constraint_grid {} {} {} of {} at {}: {} does not hold the shipped "
                                  "grid's end {:g}",
                                  cell, settled.pin, settled.timing_type, settled.constraint, kind, corner, name, end));
    grids[{settled.pin, settled.timing_type, settled.constraint}] = {settled.index_1, settled.index_2};
  }
  return grids;
}

std::vector<ConstraintTableRecord> measure_data_pin_tables(const CellSetup& setup, const std::string& template_path,
                                                           Cache& cache, const SettledConstraintGrids& settled,
                                                           const std::vector<std::string>& only) {
  check_constraint_table_names(only);
  std::set<std::string> wanted(only.begin(), only.end());
  const std::string& cell = setup.request.cell;
  const ArcState* clocked = nullptr;
  for (const ArcGroup& group : setup.groups)
    for (const ArcState& candidate : group.states)
      if (!clocked && candidate.timing_type == "rising_edge") clocked = &candidate;
  if (!clocked) throw Error(cell + " has no rising_edge arc, so no data pin to constrain");
  const ArcState& state = *clocked;

  // A settled grid of another pin would otherwise stand for nothing, or for D's table
  for (const auto& [key, grid] : settled)
    if (key[0] != state.data_pin)
      throw Error(fmt::format("{}: settled_constraint_grid of pin {} {} {} names no table: the tables measured are "
                              "those of the data pin {}",
                              cell, key[0], key[1], key[2], state.data_pin));

  // The kit's own tables where the corner is shipped
  std::optional<KitCell> kit_cell;
  const std::string& kit_lib = setup.corner.corner.kit_lib;
  if (!kit_lib.empty())
    kit_cell = kit_lib == setup.corner.corner.grid_lib ? setup.grid_cell : KitLiberty(kit_lib).cell(cell);

  // One table a timing type and data edge, settled or from the grid corner
  std::vector<ConstraintTableRequest> requests;
  for (const char* timing_type : kTimingTypes)
    for (bool data_rises : {true, false}) {
      if (!wanted.empty() &&
          !wanted.count(std::string(timing_type) + "/" + (data_rises ? "rise_constraint" : "fall_constraint")))
        continue;
      ConstraintTableRequest request{state.data_pin, state.clock_pin, timing_type, data_rises, {}, {}, false};
      auto found = settled.find({state.data_pin, timing_type, data_rises ? "rise_constraint" : "fall_constraint"});
      if (found != settled.end()) {
        request.clock_slews_ns = found->second.input_transition_ns;
        request.data_slews_ns = found->second.output_load_pf;
        request.settled = true;
      } else {
        const Table2D& table =
            constraint_table(setup.grid_cell.constraint(state.data_pin, state.clock_pin, timing_type), data_rises, cell);
        request.clock_slews_ns = table.index_1;
        request.data_slews_ns = table.index_2;
      }
      requests.push_back(request);
    }

  const ConstraintSettings& settings = setup.control.defaults.constraint;
  const ConstraintSetMeasurer measure = [&](const std::vector<ConstraintPointSet>& sets) {
    return measure_constraint_sets(setup.request, setup.groups, sets, settings, template_path, cache, setup.run);
  };
  const std::vector<RefinedConstraintTable> refined = refine_constraint_tables(requests, measure, settings);

  std::vector<ConstraintTableRecord> records;
  for (const RefinedConstraintTable& table : refined) {
    const ConstraintTableRequest& request = table.request;
    ConstraintTableRecord record;
    record.pin = request.pin;
    record.related_pin = request.related_pin;
    record.timing_type = request.timing_type;
    record.constraint = request.data_rises ? "rise_constraint" : "fall_constraint";
    record.liberty_criterion = criterion_name(settings.liberty_criterion);
    record.settled = request.settled;
    record.table = table.table();
    record.centres = table.centres;
    record.judging = table.judging;
    record.added_points = table.added_points;
    record.missed = table.missed;
    record.miss = table.miss;

    // Entries row-major, with the kit's value where its grid holds the entry
    std::optional<Table2D> kit_table;
    std::optional<double> kit_pct;
    if (kit_cell) {
      const KitConstraint& group = kit_cell->constraint(request.pin, request.related_pin, request.timing_type);
      kit_table = constraint_table(group, request.data_rises, cell);
      kit_pct = group.violation_delay_degrade_pct;
    }
    for (double clock_slew_ns : table.clock_slews_ns)
      for (double data_slew_ns : table.data_slews_ns) {
        ConstraintPointRecord entry =
            constraint_point_record(table.entries.at({clock_slew_ns, data_slew_ns}), request.related_pin,
                                    request.timing_type, request.data_rises, settings, request.pin);
        if (kit_table) {
          entry.kit_ns = kit_value(*kit_table, clock_slew_ns, data_slew_ns);
          entry.kit_violation_delay_degrade_pct = kit_pct;
        }
        record.entries.push_back(entry);
      }
    records.push_back(std::move(record));
  }
  return records;
}

}  // namespace ct
