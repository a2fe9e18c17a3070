// ---------------------------------------------------------------------------
// constraint_points.cpp - setup and hold of a flop's data pin at one point
// ---------------------------------------------------------------------------
#include "flow/constraint_points.h"

#include <optional>

#include "liberty/kit_reader.h"
#include "measure/constraint.h"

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

}  // namespace

std::vector<ConstraintPointRecord> measure_data_pin_points(const CellSetup& setup, const std::string& template_path,
                                                           Cache& cache) {
  const std::string& cell = setup.request.cell;
  const ArcState* clocked = nullptr;
  for (const ArcGroup& group : setup.groups)
    for (const ArcState& candidate : group.states)
      if (!clocked && candidate.timing_type == "rising_edge") clocked = &candidate;
  if (!clocked) throw Error(cell + " has no rising_edge arc, so no data pin to constrain");
  const ArcState& state = *clocked;

  // The kit's own tables where the corner is shipped
  std::optional<KitCell> kit_cell;
  const std::string& kit_lib = setup.corner.corner.kit_lib;
  if (!kit_lib.empty())
    kit_cell = kit_lib == setup.corner.corner.grid_lib ? setup.grid_cell : KitLiberty(kit_lib).cell(cell);

  // Requests at the grid's first entries
  std::vector<ConstraintRequest> requests;
  for (const char* timing_type : kTimingTypes)
    for (bool data_rises : {true, false}) {
      const KitConstraint& group = setup.grid_cell.constraint(state.data_pin, state.clock_pin, timing_type);
      const Table2D& table = constraint_table(group, data_rises, cell);
      requests.push_back({state.data_pin, timing_type, data_rises, table.index_1.front(), table.index_2.front()});
    }

  const ConstraintSettings& settings = setup.control.defaults.constraint;
  const ConstraintPlan plan = plan_constraint_search(settings);
  const std::vector<ConstraintOutcome> outcomes =
      measure_constraints(setup.request, setup.groups, requests, settings, template_path, cache, setup.run);

  std::vector<ConstraintPointRecord> records;
  for (const ConstraintOutcome& outcome : outcomes) {
    const ConstraintRequest& request = outcome.request;
    ConstraintPointRecord record;
    record.pin = request.pin;
    record.related_pin = state.clock_pin;
    record.timing_type = request.timing_type;
    record.constraint = request.data_rises ? "rise_constraint" : "fall_constraint";
    record.related_pin_transition_ns = request.clock_slew_ns;
    record.constrained_pin_transition_ns = request.data_slew_ns;
    record.q_load_pf = settings.q_load_pf;
    record.pushout_pct = settings.pushout_pct;
    const ConstraintSearch& pushout = *outcome.pushout;
    const ConstraintSearch& pass_fail = *outcome.pass_fail;
    record.reference_offset_ns = outcome.reference->offset_ns;
    record.reference_moves = outcome.reference->moves;
    record.reference_clk_q_ns = outcome.reference->clk_q_ns;
    record.pushout_limit_ns = outcome.reference->pushout_limit_ns;
    record.pushout_ns = pushout.passing_offset_ns;
    record.pushout_clk_q_ns = pushout.clk_q_at_passing_ns;
    record.pushout_window_low_ns = pushout.window_low_ns;
    record.pushout_window_high_ns = pushout.window_high_ns;
    record.pass_fail_ns = pass_fail.passing_offset_ns;
    record.pass_fail_clk_q_ns = pass_fail.clk_q_at_passing_ns;
    record.pass_fail_window_low_ns = pass_fail.window_low_ns;
    record.pass_fail_window_high_ns = pass_fail.window_high_ns;
    record.resolution_ns = plan.unit_ns;
    record.pushout_steps = pushout.steps;
    record.pass_fail_steps = pass_fail.steps;
    record.liberty_criterion =
        settings.liberty_criterion == ConstraintCriterion::pushout ? "pushout" : "pass_fail";

    // The kit's value where its own table has this point as its first entry
    if (kit_cell) {
      const KitConstraint& group = kit_cell->constraint(request.pin, state.clock_pin, request.timing_type);
      const Table2D& table = constraint_table(group, request.data_rises, cell);
      if (table.index_1.front() == request.clock_slew_ns && table.index_2.front() == request.data_slew_ns)
        record.kit_ns = table.at(0, 0);
      record.kit_violation_delay_degrade_pct = group.violation_delay_degrade_pct;
    }
    records.push_back(record);
  }
  return records;
}

}  // namespace ct
