// ---------------------------------------------------------------------------
// constraint_table.cpp - sessions of many setup and hold points
// ---------------------------------------------------------------------------
#include "measure/constraint_table.h"

#include <filesystem>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace ct {

namespace {

ConstraintCriterion other_of(ConstraintCriterion criterion) {
  return criterion == ConstraintCriterion::pushout ? ConstraintCriterion::pass_fail : ConstraintCriterion::pushout;
}

// The start of a search from its centre, or the full window
SearchStart start_of(const SearchCentre& centre, const std::vector<ConstraintPointResult>& read, bool first,
                     const ConstraintPointResult& own, const std::string& where) {
  switch (centre.kind) {
    case SearchCentre::Kind::full_window:
      return {};
    case SearchCentre::Kind::value:
      return {SearchStart::Kind::bracket, centre.value_ns};
    case SearchCentre::Kind::first_result:
      return {SearchStart::Kind::bracket, own.liberty.passing_offset_ns};
    case SearchCentre::Kind::point_result: {
      if (centre.point < 0 || static_cast<std::size_t>(centre.point) >= read.size())
        throw Error(fmt::format("{}: centred on point {}, which was not read before it", where, centre.point));
      const ConstraintPointResult& source = read[centre.point];
      if (first) return {SearchStart::Kind::bracket, source.liberty.passing_offset_ns};
      if (!source.other || source.other_how != "searched")
        throw Error(fmt::format("{}: centred on point {}, whose second search did not run in full", where,
                                centre.point));
      return {SearchStart::Kind::bracket, source.other->passing_offset_ns};
    }
  }
  throw Error(where + ": unknown centre");
}

CriterionBoundRecord bound_record(const ConstraintSearch& search, const std::string& how) {
  return {how, search.passing_offset_ns, search.clk_q_at_passing_ns, search.window_low_ns, search.window_high_ns,
          search.steps};
}

}  // namespace

std::vector<ConstraintPointResult> read_constraint_set(const std::vector<CtRecord>& records,
                                                       const ConstraintPointSet& set, const ConstraintPlan& plan,
                                                       const ConstraintSettings& settings) {
  const ConstraintCriterion liberty = settings.liberty_criterion;
  const ConstraintCriterion other = other_of(liberty);
  std::vector<ConstraintPointResult> read;
  for (std::size_t index = 0; index < set.points.size(); ++index) {
    const ConstraintDeckPoint& point = set.points[index];
    const int number = static_cast<int>(index);
    const std::string where = fmt::format("{} point {} at ({}, {}) ns", set.session_name, index, point.clock_slew_ns,
                                          point.data_slew_ns);
    try {
      ConstraintPointResult result;
      result.clock_slew_ns = point.clock_slew_ns;
      result.data_slew_ns = point.data_slew_ns;
      result.reference = read_constraint_reference(records, number, plan, settings.pushout_pct);
      if (!matches_printed(result.reference.clock_slew_ns, point.clock_slew_ns) ||
          !matches_printed(result.reference.data_slew_ns, point.data_slew_ns))
        throw Error(fmt::format("the reference line gives slews ({}, {}) ns", result.reference.clock_slew_ns,
                                result.reference.data_slew_ns));
      result.liberty = read_constraint_search(records, number, liberty, plan, result.reference,
                                              start_of(point.first_centre, read, true, result, where));

      // The other criterion: in full, or by the agreement rule
      const bool printed = has_search_lines(records, number, other);
      if (point.second == SecondSearch::full) {
        result.other = read_constraint_search(records, number, other, plan, result.reference,
                                              start_of(point.second_centre, read, false, result, where));
        result.other_how = "searched";
      } else if (point.second == SecondSearch::agreement) {
        const ConstraintSearch& first = result.liberty;
        bool asks = false, undecided = false;
        SearchStart start;
        if (liberty == ConstraintCriterion::pushout) {
          asks = first.captured_at_failing;
          start = {SearchStart::Kind::below, first.failing_offset_ns};
        } else {
          asks = first.clk_q_at_passing_ns > first.pushout_limit_ns;
          undecided = matches_printed(first.clk_q_at_passing_ns, first.pushout_limit_ns);
          start = {SearchStart::Kind::above, first.passing_offset_ns};
        }
        if (undecided) asks = printed;
        if (asks != printed)
          throw Error(asks ? "the agreement rule asks for a continued search, and none was printed"
                           : "a continued search was printed where the agreement rule asks for none");
        if (asks) {
          result.other = read_constraint_search(records, number, other, plan, result.reference, start);
          result.other_how = "continued";
        } else {
          result.other_how = "agreed";
        }
      } else if (printed) {
        throw Error(fmt::format("{} search lines printed for a point that runs none", criterion_name(other)));
      }
      read.push_back(result);
    } catch (const Error& error) {
      throw Error(where + ": " + error.what());
    }
  }
  return read;
}

std::vector<std::vector<ConstraintPointResult>> measure_constraint_sets(
    const LoadDelayCell& cell, const std::vector<ArcGroup>& groups, const std::vector<ConstraintPointSet>& sets,
    const ConstraintSettings& settings, const std::string& template_path, Cache& cache, const RunOptions& options) {
  const ConstraintPlan plan = plan_constraint_search(settings);
  const std::string template_text = read_deck_template(template_path);
  std::vector<Session> sessions;
  for (const ConstraintPointSet& set : sets) {
    if (set.points.empty()) throw Error(set.session_name + ": no point to search");
    const ConstraintRequest request{set.pin, set.timing_type, set.data_rises, set.points.front().clock_slew_ns,
                                    set.points.front().data_slew_ns};
    const ConstraintDeckInputs inputs = constraint_deck_inputs(cell, groups, request, settings, plan, template_text);
    Session session;
    session.name = set.session_name;
    session.run_folder =
        (fs::path(cell.run_root) / cell.netlist_kind / cell.corner.name / cell.cell / set.session_name).string();
    session.deck_text = write_constraint_deck(inputs, set.points);
    session.expected_keys = {"point"};
    session.expected_lines = kAnyLineCount;
    session.check_records = [plan, settings, count = set.points.size()](const std::vector<CtRecord>& records) {
      for (std::size_t point = 0; point < count; ++point)
        read_constraint_reference(records, static_cast<int>(point), plan, settings.pushout_pct);
    };
    sessions.push_back(std::move(session));
  }

  const std::vector<SessionResult> results = run_sessions(sessions, options, &cache);
  std::vector<std::vector<ConstraintPointResult>> read;
  std::string failures;
  for (std::size_t index = 0; index < sets.size(); ++index) {
    if (!results[index].ok) {
      failures += "\n  " + sessions[index].name + ": " + results[index].failure;
      read.emplace_back();
      continue;
    }
    try {
      read.push_back(read_constraint_set(results[index].records, sets[index], plan, settings));
    } catch (const std::exception& error) {
      failures += "\n  " + std::string(error.what());
      read.emplace_back();
    }
  }
  if (!failures.empty())
    throw Error("setup and hold of " + cell.cell + " at " + cell.corner.name + " failed:" + failures);
  return read;
}

ConstraintPointRecord constraint_point_record(const ConstraintPointResult& result, const std::string& related_pin,
                                              const std::string& timing_type, bool data_rises,
                                              const ConstraintSettings& settings, const std::string& pin) {
  ConstraintPointRecord record;
  record.pin = pin;
  record.related_pin = related_pin;
  record.timing_type = timing_type;
  record.constraint = data_rises ? "rise_constraint" : "fall_constraint";
  record.related_pin_transition_ns = result.clock_slew_ns;
  record.constrained_pin_transition_ns = result.data_slew_ns;
  record.q_load_pf = settings.q_load_pf;
  record.pushout_pct = settings.pushout_pct;
  record.reference_offset_ns = result.reference.offset_ns;
  record.reference_moves = result.reference.moves;
  record.reference_clk_q_ns = result.reference.clk_q_ns;
  record.pushout_limit_ns = result.reference.pushout_limit_ns;
  record.resolution_ns = result.liberty.unit_ns;
  const bool pushout_liberty = settings.liberty_criterion == ConstraintCriterion::pushout;
  record.liberty_criterion = pushout_liberty ? "pushout" : "pass_fail";
  std::optional<CriterionBoundRecord>& liberty_slot = pushout_liberty ? record.pushout : record.pass_fail;
  std::optional<CriterionBoundRecord>& other_slot = pushout_liberty ? record.pass_fail : record.pushout;
  liberty_slot = bound_record(result.liberty, "searched");
  if (result.other_how == "agreed") other_slot = bound_record(result.liberty, "agreed");
  else if (result.other) other_slot = bound_record(*result.other, result.other_how);
  return record;
}

}  // namespace ct
