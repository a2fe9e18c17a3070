// ---------------------------------------------------------------------------
// constraint_search.cpp - plan and step reader of setup and hold searches
// ---------------------------------------------------------------------------
#include "measure/constraint_search.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

#include <fmt/format.h>

#include "core/types.h"
#include "deck/input_cap_deck.h"
#include "measure/bisection.h"

namespace ct {

namespace {

// Print tolerance
constexpr double kPrintedRelative = 1e-5;
constexpr double kPrintedFloor = 1e-6;

double required(const CtRecord& record, const char* key, const std::string& where) {
  const auto found = record.find(key);
  if (found == record.end()) throw Error(fmt::format("{}: a CT line has no {}", where, key));
  if (!std::isfinite(found->second)) throw Error(fmt::format("{}: {} = {} is not finite", where, key, found->second));
  return found->second;
}

bool flag(const CtRecord& record, const char* key, const std::string& where) {
  const double value = required(record, key, where);
  if (value != 0 && value != 1) throw Error(fmt::format("{}: {} = {} is garbled, neither 0 nor 1", where, key, value));
  return value == 1;
}

double whole(const CtRecord& record, const char* key, const std::string& where) {
  const double value = required(record, key, where);
  if (value != std::floor(value)) throw Error(fmt::format("{}: {} = {} is not a whole number", where, key, value));
  return value;
}

bool of_point(const CtRecord& record, int point) { return required(record, "point", "constraint") == point; }

// passed as the criterion gives it, or none where CLK to Q lies within the
// print tolerance of the limit and the deck's choice stands
std::optional<bool> criterion_passes(ConstraintCriterion criterion, const ConstraintStep& step,
                                     double pushout_limit_ns) {
  if (!step.captured) return false;
  if (criterion == ConstraintCriterion::pass_fail) return true;
  if (matches_printed(*step.clk_q_ns, pushout_limit_ns)) return std::nullopt;
  return *step.clk_q_ns <= pushout_limit_ns;
}

// A step as printed. Indices stay as printed until the trace is followed,
// so a half-way index past the last midpoint fails on the step count.
struct PrintedStep {
  ConstraintStep step;
  double index;
  double low_index;
  double high_index;
};

PrintedStep read_step(const CtRecord& line, int number, ConstraintCriterion criterion,
                      const ConstraintReference& reference, const std::string& where) {
  PrintedStep printed;
  ConstraintStep& step = printed.step;
  step.step = number;
  printed.index = required(line, "index", where);
  printed.low_index = required(line, "low_index", where);
  printed.high_index = required(line, "high_index", where);
  step.offset_ns = required(line, "offset_ns", where);
  step.captured = flag(line, "captured", where);
  step.passed = flag(line, "passed", where);

  // CLK to Q exactly where Q took the captured level
  const bool has_clk_q = line.count("clk_q_ns") > 0;
  if (step.captured && !has_clk_q) throw Error(where + ": captured=1 but no clk_q_ns");
  if (!step.captured && has_clk_q) throw Error(where + ": captured=0 but a clk_q_ns is printed");
  if (has_clk_q) step.clk_q_ns = required(line, "clk_q_ns", where);

  const std::optional<bool> passes = criterion_passes(criterion, step, reference.pushout_limit_ns);
  if (passes && *passes != step.passed) {
    if (!step.captured) throw Error(where + ": passed=1 where captured=0, which always fails");
    throw Error(fmt::format("{}: passed={} against the {} criterion (clk_q_ns {}, pushout_limit_ns {})", where,
                            step.passed ? 1 : 0, criterion_name(criterion), *step.clk_q_ns,
                            reference.pushout_limit_ns));
  }
  return printed;
}

}  // namespace

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

bool matches_printed(double printed, double expected) {
  if (!(std::isfinite(printed) && std::isfinite(expected))) return false;
  const double scale = std::max(std::fabs(printed), std::fabs(expected));
  return std::fabs(printed - expected) <= kPrintedRelative * scale + kPrintedFloor;
}

double ConstraintPlan::offset_ns(long index) const { return window_low_ns + static_cast<double>(index) * unit_ns; }

ConstraintPlan plan_constraint_search(const ConstraintSettings& settings) {
  check_constraint_settings(settings);
  ConstraintPlan plan;
  plan.window_low_ns = settings.window_low_ns;
  plan.window_high_ns = settings.window_high_ns;
  plan.steps = bisection_steps(settings.window_low_ns * 1000, settings.window_high_ns * 1000, settings.resolution_ps);
  plan.top_index = 1L << plan.steps;
  plan.unit_ns = (settings.window_high_ns - settings.window_low_ns) / static_cast<double>(plan.top_index);
  return plan;
}

// ---------------------------------------------------------------------------
// Reference run
// ---------------------------------------------------------------------------

ConstraintReference read_constraint_reference(const std::vector<CtRecord>& records, int point,
                                              const ConstraintPlan& plan, double pushout_pct) {
  const std::string where = fmt::format("constraint point {} reference", point);
  if (!(std::isfinite(pushout_pct) && pushout_pct > 0))
    throw Error(fmt::format("{}: pushout_pct {} is not positive", where, pushout_pct));

  const CtRecord* line = nullptr;
  for (const CtRecord& record : records) {
    if (!of_point(record, point) || !record.count("reference")) continue;
    if (line) throw Error(where + ": printed twice");
    line = &record;
  }
  if (!line) throw Error(where + ": no reference line");
  if (required(*line, "reference", where) != 1) throw Error(where + ": reference is garbled, not 1");

  ConstraintReference reference;
  reference.point = point;
  reference.clock_slew_ns = required(*line, "clock_slew_ns", where);
  reference.data_slew_ns = required(*line, "data_slew_ns", where);
  reference.offset_ns = required(*line, "offset_ns", where);
  reference.settle_ns = required(*line, "settle_ns", where);
  reference.step_ps = required(*line, "step_ps", where);
  const double doublings = whole(*line, "window_doublings", where);
  if (doublings < 0) throw Error(fmt::format("{}: window_doublings = {} is negative", where, doublings));
  reference.window_doublings = static_cast<int>(doublings);

  if (!matches_printed(reference.offset_ns, plan.window_high_ns))
    throw Error(fmt::format("{}: offset_ns {} is not the window's high end {}", where, reference.offset_ns,
                            plan.window_high_ns));
  if (!flag(*line, "captured", where))
    throw Error(fmt::format("{}: Q does not capture at offset_ns {}, the window's high end, so no pushout limit "
                            "exists",
                            where, reference.offset_ns));

  // Pushout limit
  reference.clk_q_ns = required(*line, "clk_q_ns", where);
  reference.pushout_limit_ns = required(*line, "pushout_limit_ns", where);
  if (!(reference.clk_q_ns > 0)) throw Error(fmt::format("{}: clk_q_ns {} is not positive", where, reference.clk_q_ns));
  const double limit_ns = reference.clk_q_ns * (1 + pushout_pct / 100);
  if (!matches_printed(reference.pushout_limit_ns, limit_ns))
    throw Error(fmt::format("{}: pushout_limit_ns {} is not clk_q_ns {} plus {}%, {}", where,
                            reference.pushout_limit_ns, reference.clk_q_ns, pushout_pct, limit_ns));
  return reference;
}

// ---------------------------------------------------------------------------
// Search steps
// ---------------------------------------------------------------------------

ConstraintSearch read_constraint_search(const std::vector<CtRecord>& records, int point,
                                        ConstraintCriterion criterion, const ConstraintPlan& plan,
                                        const ConstraintReference& reference, bool passes_high) {
  const std::string name = fmt::format("constraint point {} {}", point, criterion_name(criterion));
  const bool pushout = criterion == ConstraintCriterion::pushout;

  // Lines of this search by step
  std::map<double, const CtRecord*> by_step;
  for (const CtRecord& record : records) {
    if (!of_point(record, point) || record.count("reference")) continue;
    if (flag(record, "pushout", fmt::format("constraint point {}", point)) != pushout) continue;
    const double step = whole(record, "step", name);
    if (!by_step.emplace(step, &record).second) throw Error(fmt::format("{} step {}: printed twice", name, step));
  }
  if (by_step.empty()) throw Error(name + ": no step lines");

  std::vector<PrintedStep> printed;
  for (const auto& [number, line] : by_step) {
    const int expected = static_cast<int>(printed.size());
    if (number != expected)
      throw Error(fmt::format("{} step {}: found where step {} belongs", name, number, expected));
    printed.push_back(read_step(*line, expected, criterion, reference, fmt::format("{} step {}", name, expected)));
  }

  // Window's ends
  const double top = static_cast<double>(plan.top_index);
  if (printed.size() < 2)
    throw Error(fmt::format("{}: {} step line, fewer than the window's two ends", name, printed.size()));
  const bool low_passes = printed[0].step.passed;
  const bool high_passes = printed[1].step.passed;
  if (printed[0].index != 0 || printed[1].index != top)
    throw Error(fmt::format("{} steps 0 and 1: indices {} and {}, not the window's ends 0 and {}", name,
                            printed[0].index, printed[1].index, plan.top_index));
  if (low_passes == passes_high || high_passes != passes_high)
    throw Error(fmt::format("{} steps 0 and 1: window [{}, {}] ns does not straddle the boundary, the low end {} "
                            "and the high end {}",
                            name, plan.window_low_ns, plan.window_high_ns, low_passes ? "passes" : "fails",
                            high_passes ? "passes" : "fails"));

  // Midpoints
  std::vector<BisectionStep> bisection;
  for (const PrintedStep& line : printed) bisection.push_back({line.index, line.step.passed == passes_high});
  BisectionResult result;
  try {
    result = read_bisection(bisection, 0, top, plan.steps);
  } catch (const Error& error) {
    throw Error(name + ": " + error.what());
  }

  // Each line's bracket is the one before its own decision, so the final
  // bracket of the trace cut before the line
  std::vector<ConstraintStep> trace;
  for (const PrintedStep& line : printed) {
    const int number = line.step.step;
    const std::string where = fmt::format("{} step {}", name, number);
    BisectionResult before{0, top, top / 2, 0};
    if (number >= 2) before = read_bisection({bisection.begin(), bisection.begin() + number}, 0, top, number - 2);
    if (line.low_index != before.low || line.high_index != before.high)
      throw Error(fmt::format("{}: prints the bracket [{}, {}], the trace gives [{}, {}]", where, line.low_index,
                              line.high_index, before.low, before.high));
    ConstraintStep step = line.step;
    step.index = static_cast<long>(line.index);
    step.low_index = static_cast<long>(line.low_index);
    step.high_index = static_cast<long>(line.high_index);
    if (!matches_printed(step.offset_ns, plan.offset_ns(step.index)))
      throw Error(fmt::format("{}: offset_ns {} where index {} gives {}", where, step.offset_ns, step.index,
                              plan.offset_ns(step.index)));
    trace.push_back(step);
  }

  // Bounds
  ConstraintSearch search;
  search.criterion = criterion;
  search.passing_index = static_cast<long>(passes_high ? result.high : result.low);
  search.failing_index = static_cast<long>(passes_high ? result.low : result.high);
  search.passing_offset_ns = plan.offset_ns(search.passing_index);
  search.failing_offset_ns = plan.offset_ns(search.failing_index);
  search.steps = result.steps;
  for (const ConstraintStep& step : trace) {
    if (step.index == search.passing_index) search.clk_q_at_passing_ns = *step.clk_q_ns;
    if (step.index == search.failing_index) search.captured_at_failing = step.captured;
  }
  search.trace = std::move(trace);
  return search;
}

}  // namespace ct
