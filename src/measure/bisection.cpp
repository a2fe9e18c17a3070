// ---------------------------------------------------------------------------
// bisection.cpp - reads bisection traces and input capacitance
// ---------------------------------------------------------------------------
#include "measure/bisection.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

#include <fmt/format.h>

#include "core/types.h"

namespace ct {

namespace {

constexpr double kValueTolerance = 1e-9;   // printed value against the tracked one
constexpr double kTCellTolerance = 1e-6;   // t_cell_ps between steps of one edge

struct Bracket {
  double low;
  double high;
};

bool same_value(double value, double expected, const Bracket& bracket) {
  const double scale = std::max({std::fabs(expected), std::fabs(bracket.low), std::fabs(bracket.high)});
  return std::fabs(value - expected) <= kValueTolerance * scale;
}

// Bracket before each step's decision, and the final one last. The tracked
// bounds are the exact midpoints, never the printed values, so rounding in
// a trace does not build up.
std::vector<Bracket> follow(const std::vector<BisectionStep>& steps, double low, double high, int expected_steps) {
  if (!(std::isfinite(low) && std::isfinite(high)))
    throw Error(fmt::format("bisection window [{}, {}] is not finite", low, high));
  if (!(low < high)) throw Error(fmt::format("bisection window [{}, {}] is empty", low, high));
  if (steps.size() < 2)
    throw Error(fmt::format("bisection of [{}, {}] has {} steps, fewer than its two bounds", low, high,
                            steps.size()));
  for (std::size_t index = 0; index < steps.size(); ++index)
    if (!std::isfinite(steps[index].value))
      throw Error(fmt::format("bisection step {} has value {}", index, steps[index].value));

  // Window
  Bracket bracket{low, high};
  if (!same_value(steps[0].value, low, bracket) || !same_value(steps[1].value, high, bracket))
    throw Error(fmt::format("bisection of [{}, {}] begins at {} and {}, not at its bounds", low, high,
                            steps[0].value, steps[1].value));
  if (steps[0].upper_side || !steps[1].upper_side)
    throw Error(fmt::format("bisection window [{}, {}] does not straddle: the low bound lies on the {} side, "
                            "the high bound on the {} side",
                            low, high, steps[0].upper_side ? "upper" : "lower",
                            steps[1].upper_side ? "upper" : "lower"));

  // Midpoints
  const int midpoints = static_cast<int>(steps.size()) - 2;
  if (midpoints != expected_steps)
    throw Error(fmt::format("bisection of [{}, {}] ran {} midpoint steps, expected {}", low, high, midpoints,
                            expected_steps));
  std::vector<Bracket> brackets = {bracket, bracket};
  for (std::size_t index = 2; index < steps.size(); ++index) {
    const double midpoint = (bracket.low + bracket.high) / 2;
    if (!same_value(steps[index].value, midpoint, bracket))
      throw Error(fmt::format("bisection step {} ran at {}, not at the midpoint {} of [{}, {}]", index,
                              steps[index].value, midpoint, bracket.low, bracket.high));
    brackets.push_back(bracket);
    if (steps[index].upper_side) bracket.high = midpoint;
    else bracket.low = midpoint;
  }
  brackets.push_back(bracket);
  return brackets;
}

// `where` names the edge in the message, or is empty
double required(const CtRecord& record, const char* key, const std::string& where) {
  auto found = record.find(key);
  if (found == record.end()) throw Error(fmt::format("input_cap{}: a CT line has no {}", where, key));
  if (!std::isfinite(found->second))
    throw Error(fmt::format("input_cap{}: {} = {} is not finite", where, key, found->second));
  return found->second;
}

EdgeCapacitance read_edge(const std::vector<const CtRecord*>& lines, const InputCapSettings& settings,
                          const char* edge_name) {
  if (lines.empty()) throw Error(fmt::format("input_cap: no CT line of the {} edge", edge_name));
  const std::string edge = fmt::format(" {} edge", edge_name);

  // Steps in order, numbered from 0 without a gap
  std::map<double, const CtRecord*> by_step;
  for (const CtRecord* line : lines) {
    const double step = required(*line, "step", edge);
    if (!by_step.emplace(step, line).second)
      throw Error(fmt::format("input_cap{}: step {} given twice", edge, step));
  }
  int expected_number = 0;
  for (const auto& [step, line] : by_step) {
    if (step != expected_number)
      throw Error(fmt::format("input_cap{}: step {} found where step {} belongs", edge, step,
                              expected_number));
    ++expected_number;
  }

  // The cell branch is the same circuit on every step
  const double t_cell_ps = required(*by_step.begin()->second, "t_cell_ps", edge);
  if (!(t_cell_ps > 0))
    throw Error(fmt::format("input_cap{}: t_cell_ps = {} is not positive, so the pin has no edge", edge,
                            t_cell_ps));
  std::vector<BisectionStep> steps;
  for (const auto& [step, line] : by_step) {
    const double t_cell_here_ps = required(*line, "t_cell_ps", edge);
    if (std::fabs(t_cell_here_ps - t_cell_ps) > kTCellTolerance * t_cell_ps)
      throw Error(fmt::format("input_cap{}: t_cell_ps is {} at step {} but {} at step 0", edge,
                              t_cell_here_ps, step, t_cell_ps));
    steps.push_back({required(*line, "cap_ff", edge), required(*line, "t_cap_ps", edge) >= t_cell_here_ps});
  }

  const int expected_steps = bisection_steps(settings.low_ff, settings.high_ff, settings.resolution_ff);
  std::vector<Bracket> brackets;
  try {
    brackets = follow(steps, settings.low_ff, settings.high_ff, expected_steps);
  } catch (const Error& error) {
    throw Error(fmt::format("input_cap{}: {}", edge, error.what()));
  }

  // Each line's bracket is the one before its own decision
  for (const auto& [step, line] : by_step) {
    const Bracket& bracket = brackets[static_cast<std::size_t>(step)];
    const double low_ff = required(*line, "low_ff", edge);
    const double high_ff = required(*line, "high_ff", edge);
    if (!same_value(low_ff, bracket.low, bracket) || !same_value(high_ff, bracket.high, bracket))
      throw Error(fmt::format("input_cap{}: step {} prints the bracket [{}, {}], the trace gives [{}, {}]",
                              edge, step, low_ff, high_ff, bracket.low, bracket.high));
  }

  const Bracket& final_bracket = brackets.back();
  EdgeCapacitance result;
  result.capacitance_pf = (final_bracket.low + final_bracket.high) / 2 * 1e-3;
  result.charge_capacitance_pf = required(*by_step.rbegin()->second, "charge_ff", edge) * 1e-3;
  result.low_ff = final_bracket.low;
  result.high_ff = final_bracket.high;
  result.steps = expected_steps;
  return result;
}

}  // namespace

BisectionResult read_bisection(const std::vector<BisectionStep>& steps, double low, double high,
                               int expected_steps) {
  const std::vector<Bracket> brackets = follow(steps, low, high, expected_steps);
  const Bracket& final_bracket = brackets.back();
  return {final_bracket.low, final_bracket.high, (final_bracket.low + final_bracket.high) / 2,
          static_cast<int>(steps.size()) - 2};
}

double InputCapacitance::capacitance_pf() const { return (rise.capacitance_pf + fall.capacitance_pf) / 2; }

InputCapacitance read_input_cap(const std::vector<CtRecord>& records, const InputCapSettings& settings) {
  std::vector<const CtRecord*> rise_lines, fall_lines;
  for (const CtRecord& record : records) {
    const double edge_rise = required(record, "edge_rise", "");
    if (edge_rise == 1) rise_lines.push_back(&record);
    else if (edge_rise == 0) fall_lines.push_back(&record);
    else throw Error(fmt::format("input_cap: edge_rise = {} is neither 1 nor 0", edge_rise));
  }
  return {read_edge(rise_lines, settings, "rise"), read_edge(fall_lines, settings, "fall")};
}

}  // namespace ct
