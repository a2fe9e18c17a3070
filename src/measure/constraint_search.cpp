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

std::optional<double> optional_figure(const CtRecord& record, const char* key, bool expected, const char* flag_name,
                                      const std::string& where) {
  const bool printed = record.count(key) > 0;
  if (expected && !printed) throw Error(fmt::format("{}: {}=1 but no {}", where, flag_name, key));
  if (!expected && printed) throw Error(fmt::format("{}: {}=0 but a {} is printed", where, flag_name, key));
  if (!printed) return std::nullopt;
  return required(record, key, where);
}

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
  double window_low_ns;
  double window_high_ns;
};

const ConstraintReferenceTry& flat_try(const ConstraintReference& reference, int number, const std::string& where) {
  for (const ConstraintReferenceTry& attempt : reference.tries)
    if (attempt.number == number) {
      if (!attempt.flat) throw Error(fmt::format("{}: judged against reference try {}, which is not flat", where, number));
      return attempt;
    }
  throw Error(fmt::format("{}: judged against reference try {}, which was not printed", where, number));
}

PrintedStep read_step(const CtRecord& line, int window, int number, ConstraintCriterion criterion,
                      const ConstraintReference& reference, const std::string& where) {
  PrintedStep printed;
  ConstraintStep& step = printed.step;
  step.window = window;
  step.step = number;
  printed.index = required(line, "index", where);
  printed.low_index = required(line, "low_index", where);
  printed.high_index = required(line, "high_index", where);
  printed.window_low_ns = required(line, "window_low_ns", where);
  printed.window_high_ns = required(line, "window_high_ns", where);
  step.offset_ns = required(line, "offset_ns", where);
  step.captured = flag(line, "captured", where);
  step.passed = flag(line, "passed", where);
  const double try_number = whole(line, "reference_try", where);
  step.reference_try = static_cast<int>(try_number);
  step.clk_q_ns = optional_figure(line, "clk_q_ns", step.captured, "captured", where);

  // The reference this step was judged against lies beyond its window
  const ConstraintReferenceTry& attempt = flat_try(reference, step.reference_try, where);
  if (attempt.window_high_ns < printed.window_high_ns && !matches_printed(attempt.window_high_ns, printed.window_high_ns))
    throw Error(fmt::format("{}: reference try {} stands beyond {} ns, below the window's high end {} ns", where,
                            attempt.number, attempt.window_high_ns, printed.window_high_ns));

  const std::optional<bool> passes = criterion_passes(criterion, step, *attempt.pushout_limit_ns);
  if (passes && *passes != step.passed) {
    if (!step.captured) throw Error(where + ": passed=1 where captured=0, which always fails");
    throw Error(fmt::format("{}: passed={} against the {} criterion (clk_q_ns {}, pushout_limit_ns {})", where,
                            step.passed ? 1 : 0, criterion_name(criterion), *step.clk_q_ns,
                            *attempt.pushout_limit_ns));
  }
  return printed;
}

std::string window_text(const ConstraintPlan& plan) {
  return fmt::format("[{}, {}] ns", plan.window_low_ns, plan.window_high_ns);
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

// The window's high end is returned as it is, since low + top * unit can land
// a rounding error above it and fail the database's check that a bound lies
// in its window (dfrtp_4 plain: -0.03339843749999999 against -0.0333984375)
double ConstraintPlan::offset_ns(long index) const {
  if (index == top_index) return window_high_ns;
  return window_low_ns + static_cast<double>(index) * unit_ns;
}

ConstraintPlan ConstraintPlan::widened(bool low_end) const {
  ConstraintPlan plan = *this;
  const double width_ns = window_high_ns - window_low_ns;
  if (low_end) plan.window_low_ns -= width_ns;
  else plan.window_high_ns += width_ns;
  plan.steps = steps + 1;
  plan.top_index = top_index * 2;
  plan.widenings = widenings + 1;
  return plan;
}

ConstraintPlan ConstraintPlan::first_window(const SearchStart& start) const {
  if (start.kind == SearchStart::Kind::full_window) return *this;
  if (!std::isfinite(start.centre_ns)) throw Error("constraint search: a start centre that is not finite");
  ConstraintPlan plan = *this;
  plan.widenings = 0;
  plan.steps = bracket_steps;
  plan.top_index = 1L << bracket_steps;
  plan.window_low_ns = start.centre_ns - bracket_half_ns;
  plan.window_high_ns = start.centre_ns + bracket_half_ns;
  if (start.kind == SearchStart::Kind::below) {
    plan.window_low_ns = start.centre_ns - 2 * bracket_half_ns;
    plan.window_high_ns = start.centre_ns;
  } else if (start.kind == SearchStart::Kind::above) {
    plan.window_low_ns = start.centre_ns;
    plan.window_high_ns = start.centre_ns + 2 * bracket_half_ns;
  }
  plan.unit_ns = (plan.window_high_ns - plan.window_low_ns) / static_cast<double>(plan.top_index);
  return plan;
}

ConstraintPlan plan_constraint_search(const ConstraintSettings& settings) {
  check_constraint_settings(settings);
  ConstraintPlan plan;
  plan.window_low_ns = settings.window_low_ns;
  plan.window_high_ns = settings.window_high_ns;
  plan.steps = bisection_steps(settings.window_low_ns * 1000, settings.window_high_ns * 1000, settings.resolution_ps);
  plan.top_index = 1L << plan.steps;
  plan.unit_ns = (settings.window_high_ns - settings.window_low_ns) / static_cast<double>(plan.top_index);
  plan.max_window_widenings = settings.max_window_widenings;
  plan.max_reference_moves = settings.max_reference_moves;
  plan.bracket_half_ns = settings.bracket_half_ps / 1000;
  plan.bracket_steps = bisection_steps(0, 2 * settings.bracket_half_ps, settings.resolution_ps);
  return plan;
}

double reference_flat_pct(double pushout_pct) { return pushout_pct / 10; }

// ---------------------------------------------------------------------------
// Reference runs
// ---------------------------------------------------------------------------

namespace {

// Percentages from two printed CLK to Q figures carry their print error twice
constexpr double kFlatTolerancePct = 100 * 3 * kPrintedRelative;

ConstraintReferenceTry read_try(const CtRecord& line, double pushout_pct, double data_ramp_ns,
                                const std::string& where) {
  ConstraintReferenceTry attempt;
  attempt.window_high_ns = required(line, "window_high_ns", where);
  const double moves = whole(line, "moves", where);
  if (moves < 0) throw Error(fmt::format("{}: moves = {} is negative", where, moves));
  attempt.moves = static_cast<int>(moves);
  attempt.offset_ns = required(line, "offset_ns", where);
  attempt.far_offset_ns = required(line, "far_offset_ns", where);
  attempt.captured = flag(line, "captured", where);
  attempt.far_captured = flag(line, "far_captured", where);
  attempt.clk_q_ns = optional_figure(line, "clk_q_ns", attempt.captured, "captured", where);
  attempt.far_clk_q_ns = optional_figure(line, "far_clk_q_ns", attempt.far_captured, "far_captured", where);
  attempt.flat = flag(line, "flat", where);

  // Offsets
  const double offset_ns = attempt.window_high_ns + data_ramp_ns / 2 + attempt.moves * data_ramp_ns;
  if (!matches_printed(attempt.offset_ns, offset_ns))
    throw Error(fmt::format("{}: offset_ns {} is not window_high_ns {} plus half the data ramp {} and {} ramps, {}",
                            where, attempt.offset_ns, attempt.window_high_ns, data_ramp_ns, attempt.moves, offset_ns));
  if (!matches_printed(attempt.far_offset_ns, offset_ns + data_ramp_ns))
    throw Error(fmt::format("{}: far_offset_ns {} is not one data ramp {} beyond offset_ns {}", where,
                            attempt.far_offset_ns, data_ramp_ns, attempt.offset_ns));

  // Flat: both capture and CLK to Q agree within the bound
  if (attempt.captured && *attempt.clk_q_ns <= 0)
    throw Error(fmt::format("{}: clk_q_ns {} is not positive", where, *attempt.clk_q_ns));
  bool flat = attempt.captured && attempt.far_captured;
  bool decided = true;
  if (flat) {
    const double difference_pct = 100 * std::fabs(*attempt.far_clk_q_ns - *attempt.clk_q_ns) / *attempt.clk_q_ns;
    const double bound_pct = reference_flat_pct(pushout_pct);
    flat = difference_pct <= bound_pct;
    decided = std::fabs(difference_pct - bound_pct) > kFlatTolerancePct;
  }
  if (decided && flat != attempt.flat)
    throw Error(fmt::format("{}: flat={} where CLK to Q is {} at {} ns and {} one ramp further, a bound of {}%", where,
                            attempt.flat ? 1 : 0,
                            attempt.clk_q_ns ? fmt::format("{} ns", *attempt.clk_q_ns) : "no capture",
                            attempt.offset_ns,
                            attempt.far_clk_q_ns ? fmt::format("{} ns", *attempt.far_clk_q_ns) : "no capture",
                            reference_flat_pct(pushout_pct)));
  if (attempt.flat && !(attempt.captured && attempt.far_captured))
    throw Error(where + ": flat=1 where a run does not capture");

  // Pushout limit
  attempt.pushout_limit_ns = optional_figure(line, "pushout_limit_ns", attempt.flat, "flat", where);
  if (attempt.pushout_limit_ns) {
    const double limit_ns = *attempt.clk_q_ns * (1 + pushout_pct / 100);
    if (!matches_printed(*attempt.pushout_limit_ns, limit_ns))
      throw Error(fmt::format("{}: pushout_limit_ns {} is not clk_q_ns {} plus {}%, {}", where,
                              *attempt.pushout_limit_ns, *attempt.clk_q_ns, pushout_pct, limit_ns));
  }
  return attempt;
}

std::string try_figures(const ConstraintReferenceTry& attempt) {
  const auto clk_q = [](const std::optional<double>& value) {
    return value ? fmt::format("{} ns", *value) : std::string("no capture");
  };
  return fmt::format("CLK to Q {} at {} ns and {} at {} ns", clk_q(attempt.clk_q_ns), attempt.offset_ns,
                     clk_q(attempt.far_clk_q_ns), attempt.far_offset_ns);
}

}  // namespace

ConstraintReference read_constraint_reference(const std::vector<CtRecord>& records, int point,
                                              const ConstraintPlan& plan, double pushout_pct) {
  const std::string where = fmt::format("constraint point {} reference", point);
  if (!(std::isfinite(pushout_pct) && pushout_pct > 0))
    throw Error(fmt::format("{}: pushout_pct {} is not positive", where, pushout_pct));

  // Lines by try
  std::map<double, const CtRecord*> by_try;
  for (const CtRecord& record : records) {
    if (!of_point(record, point) || !record.count("reference")) continue;
    if (required(record, "reference", where) != 1) throw Error(where + ": reference is garbled, not 1");
    const double number = whole(record, "try", where);
    if (!by_try.emplace(number, &record).second) throw Error(fmt::format("{} try {}: printed twice", where, number));
  }
  if (by_try.empty()) throw Error(where + ": no reference line");

  ConstraintReference reference;
  reference.point = point;
  const CtRecord& first = *by_try.begin()->second;
  reference.clock_slew_ns = required(first, "clock_slew_ns", where);
  reference.data_slew_ns = required(first, "data_slew_ns", where);
  reference.data_ramp_ns = required(first, "data_ramp_ns", where);
  if (!(reference.data_ramp_ns > 0))
    throw Error(fmt::format("{}: data_ramp_ns {} is not positive", where, reference.data_ramp_ns));

  for (const auto& [number, line] : by_try) {
    const int expected = static_cast<int>(reference.tries.size());
    const std::string at = fmt::format("{} try {}", where, expected);
    if (number != expected) throw Error(fmt::format("{} try {}: found where try {} belongs", where, number, expected));
    const std::pair<const char*, double> shared[] = {{"clock_slew_ns", reference.clock_slew_ns},
                                                     {"data_slew_ns", reference.data_slew_ns},
                                                     {"data_ramp_ns", reference.data_ramp_ns}};
    for (const auto& [key, value] : shared)
      if (!matches_printed(required(*line, key, at), value))
        throw Error(fmt::format("{}: {} {} differs from try 0's {}", at, key, required(*line, key, at), value));

    ConstraintReferenceTry attempt = read_try(*line, pushout_pct, reference.data_ramp_ns, at);
    attempt.number = expected;

    // Sequence: the first window's high end, a move after an unflat try,
    // a higher end after a flat one
    if (reference.tries.empty()) {
      if (!matches_printed(attempt.window_high_ns, plan.window_high_ns) || attempt.moves != 0)
        throw Error(fmt::format("{}: at window_high_ns {} with {} moves, not the window's high end {} with none", at,
                                attempt.window_high_ns, attempt.moves, plan.window_high_ns));
    } else {
      const ConstraintReferenceTry& before = reference.tries.back();
      if (!before.flat) {
        if (!matches_printed(attempt.window_high_ns, before.window_high_ns) || attempt.moves != before.moves + 1)
          throw Error(fmt::format("{}: at window_high_ns {} with {} moves after an unflat try at {} with {}, not one "
                                  "more move",
                                  at, attempt.window_high_ns, attempt.moves, before.window_high_ns, before.moves));
      } else if (!(attempt.window_high_ns > before.window_high_ns) || attempt.moves != 0) {
        throw Error(fmt::format("{}: at window_high_ns {} with {} moves after a flat try at {}, not a higher end "
                                "without moves",
                                at, attempt.window_high_ns, attempt.moves, before.window_high_ns));
      }
    }
    if (attempt.moves > plan.max_reference_moves)
      throw Error(fmt::format("{}: {} moves, more than max_reference_moves {}", at, attempt.moves,
                              plan.max_reference_moves));
    reference.settle_ns = required(*line, "settle_ns", at);
    reference.step_ps = required(*line, "step_ps", at);
    const double doublings = whole(*line, "window_doublings", at);
    if (doublings < 0) throw Error(fmt::format("{}: window_doublings = {} is negative", at, doublings));
    reference.window_doublings = static_cast<int>(doublings);
    reference.tries.push_back(attempt);
  }

  // The last try stands
  const ConstraintReferenceTry& last = reference.tries.back();
  if (!last.flat) {
    if (!last.captured)
      throw Error(fmt::format("{}: Q does not capture at offset_ns {}, half a data ramp and {} ramps beyond the "
                              "window's high end {}, so no pushout limit exists",
                              where, last.offset_ns, last.moves, last.window_high_ns));
    throw Error(fmt::format("{}: never flat within {}% after {} moves of one data ramp ({} ns): {}", where,
                            reference_flat_pct(pushout_pct), last.moves, reference.data_ramp_ns, try_figures(last)));
  }
  reference.window_high_ns = last.window_high_ns;
  reference.moves = last.moves;
  reference.offset_ns = last.offset_ns;
  reference.far_offset_ns = last.far_offset_ns;
  reference.clk_q_ns = *last.clk_q_ns;
  reference.far_clk_q_ns = *last.far_clk_q_ns;
  reference.pushout_limit_ns = *last.pushout_limit_ns;
  return reference;
}

// ---------------------------------------------------------------------------
// Search steps
// ---------------------------------------------------------------------------

bool has_search_lines(const std::vector<CtRecord>& records, int point, ConstraintCriterion criterion) {
  const bool pushout = criterion == ConstraintCriterion::pushout;
  for (const CtRecord& record : records)
    if (of_point(record, point) && !record.count("reference") &&
        flag(record, "pushout", fmt::format("constraint point {}", point)) == pushout)
      return true;
  return false;
}

ConstraintSearch read_constraint_search(const std::vector<CtRecord>& records, int point,
                                        ConstraintCriterion criterion, const ConstraintPlan& plan,
                                        const ConstraintReference& reference, const SearchStart& start) {
  const std::string name = fmt::format("constraint point {} {}", point, criterion_name(criterion));
  const bool pushout = criterion == ConstraintCriterion::pushout;
  const bool bracket = start.kind == SearchStart::Kind::bracket;
  const double start_code = start.kind == SearchStart::Kind::full_window ? 0 : bracket ? 1 : 2;

  // Lines of this search by window and step
  std::map<double, std::map<double, const CtRecord*>> by_window;
  for (const CtRecord& record : records) {
    if (!of_point(record, point) || record.count("reference")) continue;
    if (flag(record, "pushout", fmt::format("constraint point {}", point)) != pushout) continue;
    const double window = whole(record, "window", name);
    const double step = whole(record, "step", name);
    if (!by_window[window].emplace(step, &record).second)
      throw Error(fmt::format("{} window {} step {}: printed twice", name, window, step));
  }
  if (by_window.empty()) throw Error(name + ": no step lines");

  // Each window's lines, the windows before the last only their two ends
  std::vector<std::vector<PrintedStep>> windows;
  std::vector<ConstraintPlan> plans;
  ConstraintPlan window_plan = plan.first_window(start);
  for (const auto& [window_number, lines] : by_window) {
    const int window = static_cast<int>(windows.size());
    const std::string at_window = fmt::format("{} window {}", name, window);
    if (window_number != window)
      throw Error(fmt::format("{} window {}: found where window {} belongs", name, window_number, window));
    if (window_plan.widenings > plan.max_window_widenings)
      throw Error(fmt::format("{}: widened {} times, more than max_window_widenings {}", at_window,
                              window_plan.widenings, plan.max_window_widenings));

    std::vector<PrintedStep> printed;
    for (const auto& [number, line] : lines) {
      const int expected = static_cast<int>(printed.size());
      if (number != expected)
        throw Error(fmt::format("{} step {}: found where step {} belongs", at_window, number, expected));
      printed.push_back(
          read_step(*line, window, expected, criterion, reference, fmt::format("{} step {}", at_window, expected)));
    }
    if (printed.size() < 2)
      throw Error(fmt::format("{}: {} step line, fewer than the window's two ends", at_window, printed.size()));
    for (const auto& [number, line] : lines)
      if (required(*line, "start", at_window) != start_code)
        throw Error(fmt::format("{} step {}: prints start={}, where the search starts with {}", at_window, number,
                                required(*line, "start", at_window), start_code));

    // The window as the widenings give it
    for (const PrintedStep& line : printed)
      if (!matches_printed(line.window_low_ns, window_plan.window_low_ns) ||
          !matches_printed(line.window_high_ns, window_plan.window_high_ns))
        throw Error(fmt::format("{} step {}: prints the window [{}, {}] ns, the widenings give {}", at_window,
                                line.step.step, line.window_low_ns, line.window_high_ns, window_text(window_plan)));
    const double top = static_cast<double>(window_plan.top_index);
    if (printed[0].index != 0 || printed[1].index != top)
      throw Error(fmt::format("{} steps 0 and 1: indices {} and {}, not the window's ends 0 and {}", at_window,
                              printed[0].index, printed[1].index, window_plan.top_index));

    // Ends: straddling, or widened where they do not
    const bool low_passes = printed[0].step.passed;
    const bool high_passes = printed[1].step.passed;
    const bool last = window + 1 == static_cast<int>(by_window.size());
    const std::string ends = fmt::format("window {} does not straddle the boundary, the low end {} and the high end {}",
                                         window_text(window_plan), low_passes ? "passes" : "fails",
                                         high_passes ? "passes" : "fails");
    if (low_passes && !high_passes)
      throw Error(fmt::format("{} steps 0 and 1: {}, which no widening mends", at_window, ends));
    if (!last) {
      if (!low_passes && high_passes)
        throw Error(fmt::format("{}: straddles the boundary yet window {} follows", at_window, window + 1));
      if (printed.size() != 2)
        throw Error(fmt::format("{}: {} step lines where a widened window has its two ends only", at_window,
                                printed.size()));
    } else if (low_passes || !high_passes) {
      throw Error(fmt::format("{} steps 0 and 1: {}, after {} of {} widenings", at_window, ends, window,
                              plan.max_window_widenings));
    }
    windows.push_back(printed);
    plans.push_back(window_plan);
    if (!last) window_plan = bracket && window == 0 ? plan : window_plan.widened(low_passes);
  }
  const std::vector<PrintedStep>& printed = windows.back();
  const ConstraintPlan& final_plan = plans.back();
  const std::string at_final = fmt::format("{} window {}", name, windows.size() - 1);
  const double top = static_cast<double>(final_plan.top_index);

  // Midpoints
  std::vector<BisectionStep> bisection;
  for (const PrintedStep& line : printed) bisection.push_back({line.index, line.step.passed});
  BisectionResult result;
  try {
    result = read_bisection(bisection, 0, top, final_plan.steps);
  } catch (const Error& error) {
    throw Error(at_final + ": " + error.what());
  }

  // Each line's bracket is the one before its own decision, so the final
  // bracket of the trace cut before the line
  std::vector<ConstraintStep> trace;
  for (std::size_t window = 0; window < windows.size(); ++window)
    for (const PrintedStep& line : windows[window]) {
      const int number = line.step.step;
      const std::string where = fmt::format("{} window {} step {}", name, window, number);
      const bool in_last = window + 1 == windows.size();
      const double window_top = static_cast<double>(plans[window].top_index);
      BisectionResult before{0, window_top, window_top / 2, 0};
      if (in_last && number >= 2)
        before = read_bisection({bisection.begin(), bisection.begin() + number}, 0, top, number - 2);
      if (line.low_index != before.low || line.high_index != before.high)
        throw Error(fmt::format("{}: prints the bracket [{}, {}], the trace gives [{}, {}]", where, line.low_index,
                                line.high_index, before.low, before.high));
      ConstraintStep step = line.step;
      step.index = static_cast<long>(line.index);
      step.low_index = static_cast<long>(line.low_index);
      step.high_index = static_cast<long>(line.high_index);
      if (!matches_printed(step.offset_ns, plans[window].offset_ns(step.index)))
        throw Error(fmt::format("{}: offset_ns {} where index {} gives {}", where, step.offset_ns, step.index,
                                plans[window].offset_ns(step.index)));
      trace.push_back(step);
    }

  // Each step stands on the try printed last before it, as the deck runs
  // them, so a search never takes a reference that a later widening replaced
  std::vector<std::pair<std::size_t, int>> tries_at;
  for (std::size_t position = 0; position < records.size(); ++position)
    if (of_point(records[position], point) && records[position].count("reference"))
      tries_at.emplace_back(position, static_cast<int>(required(records[position], "try", name)));
  std::size_t window_index = 0;
  for (const auto& [window_number, lines] : by_window) {
    for (const auto& [number, line] : lines) {
      const std::size_t position = static_cast<std::size_t>(line - records.data());
      std::optional<int> latest;
      for (const auto& [at, number_of_try] : tries_at)
        if (at < position) latest = number_of_try;
      const int judged = windows[window_index][static_cast<std::size_t>(number)].step.reference_try;
      if (!latest || *latest != judged)
        throw Error(fmt::format("{} window {} step {}: judged against reference try {}, where {} was printed last "
                                "before it",
                                name, window_index, number, judged,
                                latest ? fmt::format("try {}", *latest) : std::string("no try")));
    }
    ++window_index;
  }
  const int judged_try = printed.front().step.reference_try;

  // Bounds
  ConstraintSearch search;
  search.criterion = criterion;
  search.passing_index = static_cast<long>(result.high);
  search.failing_index = static_cast<long>(result.low);
  search.passing_offset_ns = final_plan.offset_ns(search.passing_index);
  search.failing_offset_ns = final_plan.offset_ns(search.failing_index);
  search.steps = result.steps;
  search.window_low_ns = final_plan.window_low_ns;
  search.window_high_ns = final_plan.window_high_ns;
  search.widenings = final_plan.widenings;
  search.start = start;
  search.fell_back = bracket && windows.size() > 1;
  search.unit_ns = final_plan.unit_ns;
  search.reference_try = judged_try;
  search.pushout_limit_ns = *flat_try(reference, judged_try, at_final).pushout_limit_ns;
  const int last_window = static_cast<int>(windows.size()) - 1;
  for (const ConstraintStep& step : trace) {
    if (step.window != last_window) continue;
    if (step.index == search.passing_index) search.clk_q_at_passing_ns = *step.clk_q_ns;
    if (step.index == search.failing_index) search.captured_at_failing = step.captured;
  }
  search.trace = std::move(trace);
  return search;
}

}  // namespace ct
