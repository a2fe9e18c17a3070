// ---------------------------------------------------------------------------
// constraint.cpp - setup and hold searches of flop data pins
// ---------------------------------------------------------------------------
#include "measure/constraint.h"

#include <filesystem>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace ct {

std::string describe(const ConstraintRequest& request) {
  return fmt::format("{} {} {} at ({}, {}) ns", request.timing_type, request.pin,
                     request.data_rises ? "rise_constraint" : "fall_constraint", request.clock_slew_ns,
                     request.data_slew_ns);
}

ArcState constraint_state(const std::vector<ArcGroup>& groups, const std::string& pin) {
  for (const ArcGroup& group : groups)
    for (const ArcState& state : group.states)
      if (state.timing_type == "rising_edge" && state.data_pin == pin) return state;
  throw Error("no rising_edge arc stores " + pin + ", so it has no setup or hold search");
}

ConstraintDeckInputs constraint_deck_inputs(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            const ConstraintRequest& request, const ConstraintSettings& settings,
                                            const ConstraintPlan& plan, const std::string& template_text) {
  ConstraintDeckInputs inputs;
  inputs.cell = cell_deck_inputs(cell, constraint_state(groups, request.pin), template_text);
  inputs.cell.settings = cell.flop_settings;
  inputs.cell.settings.max_step_ps = settings.max_step_ps;
  inputs.cell.settings.max_step_per_slew = settings.max_step_per_slew;
  inputs.cell.settings.half_period_per_slew = settings.half_period_per_slew;
  inputs.timing_type = request.timing_type;
  inputs.data_rises = request.data_rises;
  inputs.search = {plan.window_low_ns,
                   plan.window_high_ns,
                   plan.steps,
                   settings.pushout_pct,
                   settings.q_load_pf,
                   settings.max_window_widenings,
                   settings.max_reference_moves,
                   settings.liberty_criterion == ConstraintCriterion::pushout,
                   plan.bracket_half_ns,
                   plan.bracket_steps};
  return inputs;
}

std::string constraint_session_name(const ConstraintRequest& request, std::size_t index) {
  return fmt::format("constraint_{}_{}_{}_{}", request.pin, request.timing_type, request.data_rises ? "rise" : "fall",
                     index);
}

Session constraint_session(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                           const ConstraintRequest& request, const ConstraintSettings& settings,
                           const ConstraintPlan& plan, const std::string& template_text,
                           const std::string& session_name) {
  const ConstraintDeckInputs inputs = constraint_deck_inputs(cell, groups, request, settings, plan, template_text);
  Session session;
  session.name = session_name;
  session.run_folder =
      (fs::path(cell.run_root) / cell.netlist_kind / cell.corner.name / cell.cell / session_name).string();
  session.deck_text = write_constraint_deck(inputs, {deck_point(request.clock_slew_ns, request.data_slew_ns)});
  session.expected_keys = {"point"};
  session.expected_lines = kAnyLineCount;

  // A search whose window does not straddle is still cached: it is the
  // simulator's answer, and its reader fails it again on every read. The
  // reference must read, since every search is judged against it.
  session.check_records = [plan, settings](const std::vector<CtRecord>& records) {
    read_constraint_reference(records, 0, plan, settings.pushout_pct);
  };
  return session;
}

ConstraintOutcome read_constraint_outcome(const ConstraintRequest& request, const SessionResult& result,
                                          const ConstraintPlan& plan, const ConstraintSettings& settings) {
  ConstraintOutcome outcome;
  outcome.request = request;
  outcome.seconds = result.seconds;
  outcome.from_cache = result.from_cache;
  if (!result.ok) {
    outcome.failure = result.failure;
    return outcome;
  }
  try {
    const ConstraintReference reference = read_constraint_reference(result.records, 0, plan, settings.pushout_pct);
    if (!matches_printed(reference.clock_slew_ns, request.clock_slew_ns) ||
        !matches_printed(reference.data_slew_ns, request.data_slew_ns))
      throw Error(fmt::format("the reference line gives slews ({}, {}) ns for a point at ({}, {}) ns",
                              reference.clock_slew_ns, reference.data_slew_ns, request.clock_slew_ns,
                              request.data_slew_ns));
    outcome.reference = reference;
  } catch (const std::exception& error) {
    outcome.failure = error.what();
    return outcome;
  }

  // Each criterion on its own, so that one search's failure leaves the other's value
  auto read = [&](ConstraintCriterion criterion, std::optional<ConstraintSearch>& slot) {
    try {
      slot = read_constraint_search(result.records, 0, criterion, plan, *outcome.reference);
    } catch (const std::exception& error) {
      outcome.failure += (outcome.failure.empty() ? "" : "; ") + std::string(error.what());
    }
  };
  read(ConstraintCriterion::pushout, outcome.pushout);
  read(ConstraintCriterion::pass_fail, outcome.pass_fail);
  return outcome;
}

std::vector<ConstraintOutcome> measure_constraints(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                                   const std::vector<ConstraintRequest>& requests,
                                                   const ConstraintSettings& settings,
                                                   const std::string& template_path, Cache& cache,
                                                   const RunOptions& options) {
  const ConstraintPlan plan = plan_constraint_search(settings);
  const std::string template_text = read_deck_template(template_path);
  std::vector<Session> sessions;
  for (std::size_t index = 0; index < requests.size(); ++index)
    sessions.push_back(constraint_session(cell, groups, requests[index], settings, plan, template_text,
                                          constraint_session_name(requests[index], index)));


  const std::vector<SessionResult> results = run_sessions(sessions, options, &cache);
  std::vector<ConstraintOutcome> outcomes;
  std::string failures;
  for (std::size_t index = 0; index < sessions.size(); ++index) {
    outcomes.push_back(read_constraint_outcome(requests[index], results[index], plan, settings));
    if (!outcomes.back().failure.empty())
      failures += "\n  " + sessions[index].name + " (" + describe(requests[index]) + "): " + outcomes.back().failure;
  }
  if (!failures.empty())
    throw Error("setup and hold of " + cell.cell + " at " + cell.corner.name + " failed:" + failures);
  return outcomes;
}

}  // namespace ct
