// ---------------------------------------------------------------------------
// ci_budget.cpp - the CI table of session-minutes and its ceiling
// ---------------------------------------------------------------------------
#include "report/ci_budget.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

#include <fmt/format.h>

#include "core/text_file.h"
#include "core/types.h"
#include "report/signoff_report.h"

namespace ct {

namespace {

// One finite, non-negative number of seconds
double seconds_of(const std::string& word, const std::string& where) {
  const char* begin = word.c_str();
  char* end = nullptr;
  const double seconds = std::strtod(begin, &end);
  if (word.empty() || end != begin + word.size() || !std::isfinite(seconds))
    throw Error(where + ": '" + word + "' is not a number of seconds");
  if (seconds < 0) throw Error(where + ": " + word + " seconds is negative");
  return seconds;
}

std::string minutes_text(double minutes) { return fmt::format("{:.2f}", minutes); }

}  // namespace

// ---------------------------------------------------------------------------
// Step timings
// ---------------------------------------------------------------------------

CiSteps read_ci_steps(const std::string& path) {
  std::istringstream lines(read_text_file(path, "CI step timings"));
  std::string line;
  std::size_t number = 0;
  bool have_cores = false;
  bool have_total = false;
  CiSteps steps;
  while (std::getline(lines, line)) {
    ++number;
    const std::vector<std::string> words = split_words(line);
    if (words.empty()) continue;
    const std::string where = path + " line " + std::to_string(number);
    if (have_total) throw Error(where + ": '" + trim_blanks(line) + "' follows the total line");

    if (words[0] == "cores" && words.size() == 2 && !have_cores) {
      if (words[1].find_first_not_of("0123456789") != std::string::npos || words[1].size() > 4 ||
          std::stoul(words[1]) == 0)
        throw Error(where + ": '" + words[1] + "' is not a count of cores");
      steps.cores = std::stoul(words[1]);
      have_cores = true;
    } else if (words[0] == "step" && words.size() == 3 && have_cores) {
      steps.steps.push_back({words[1], seconds_of(words[2], where)});
    } else if (words[0] == "total" && words.size() == 2 && have_cores) {
      steps.total_wall_seconds = seconds_of(words[1], where);
      have_total = true;
    } else {
      throw Error(where + ": '" + trim_blanks(line) +
                  "' is not 'cores N' first, 'step NAME WALL_SECONDS' or 'total WALL_SECONDS' last");
    }
  }
  if (!have_cores) throw Error(path + " has no 'cores N' line");
  if (!have_total) throw Error(path + " has no total line, so the run it times did not end");

  // Each stamp rounds to 0.1 s
  double step_seconds = 0;
  for (const StepTime& step : steps.steps) step_seconds += step.wall_seconds;
  if (step_seconds > steps.total_wall_seconds + 0.05 * static_cast<double>(steps.steps.size() + 1))
    throw Error(path + ": the steps add up to " + fmt::format("{:.1f}", step_seconds) + " s, more than the total " +
                fmt::format("{:.1f}", steps.total_wall_seconds) + " s");
  return steps;
}

// ---------------------------------------------------------------------------
// signoff checks
// ---------------------------------------------------------------------------

SignoffTimes read_signoff_times(const std::string& folder) {
  const std::string path = folder + "/report.json";
  nlohmann::ordered_json report = read_signoff_report(path);
  if (!report.contains("name") || !report["name"].is_string())
    throw Error("signoff report " + path + " has no name");
  if (!report.contains("checks") || !report["checks"].is_object() || report["checks"].empty())
    throw Error("signoff report " + path + " has no checks");

  SignoffTimes times;
  times.name = report["name"].get<std::string>();
  for (const auto& [check, entry] : report["checks"].items()) {
    if (!entry.is_object() || !entry.contains("status") || !entry["status"].is_string() ||
        !entry.contains("seconds") || !entry["seconds"].is_number())
      throw Error("signoff report " + path + ": check " + check + " has no status or seconds");
    const double seconds = entry["seconds"].get<double>();
    if (!std::isfinite(seconds) || seconds < 0)
      throw Error("signoff report " + path + ": check " + check + " took " + std::to_string(seconds) + " s");
    times.checks.push_back({check, entry["status"].get<std::string>(), seconds});
  }
  return times;
}

// ---------------------------------------------------------------------------
// Budget
// ---------------------------------------------------------------------------

double CiBudget::non_ngspice_minutes() const {
  return wall_minutes - sample_session_minutes / static_cast<double>(cores);
}

double CiBudget::ceiling_session_minutes() const {
  return static_cast<double>(cores) * (limit_minutes - non_ngspice_minutes());
}

bool CiBudget::past_ceiling() const { return sample_session_minutes > ceiling_session_minutes(); }

CiBudget ci_budget(const CiSteps& steps, const SessionTotals& totals, const std::vector<SignoffTimes>& signoff_runs,
                   double limit_minutes) {
  if (!(limit_minutes > 0)) throw Error("the CI limit of " + std::to_string(limit_minutes) + " minutes is not positive");
  if (steps.cores == 0) throw Error("the step timings give no cores");

  CiBudget budget;
  budget.cores = steps.cores;
  budget.wall_minutes = steps.total_wall_seconds / 60;
  budget.limit_minutes = limit_minutes;

  // Cells, then paths, as the totals hold them
  for (const SessionGroup& group : totals.groups) {
    BudgetUnit unit;
    unit.unit = group.flow == "paths" ? "paths" : group.cell;
    unit.kind = group.kind;
    unit.corner = group.corner;
    unit.counted = true;
    unit.figures = group.figures;
    budget.units.push_back(unit);
    budget.sample_session_minutes += group.figures.session_seconds / 60;
  }

  // Faults
  for (const SignoffTimes& run : signoff_runs)
    for (const SignoffCheckTime& check : run.checks) {
      if (check.check != "faults" || check.status == "n/a") continue;
      BudgetUnit unit;
      unit.unit = "faults of " + run.name;
      unit.kind = "-";
      unit.corner = "-";
      unit.note = fmt::format("run folders not kept by signoff, {:.0f} s in its faults check", check.wall_seconds);
      budget.units.push_back(unit);
    }
  return budget;
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

std::string text_ci_budget(const CiBudget& budget, const CiSteps& steps,
                           const std::vector<SignoffTimes>& signoff_runs) {
  const std::string cores = std::to_string(budget.cores);
  const std::string limit = fmt::format("{:g}", budget.limit_minutes);

  // CI table
  std::string text = "| unit | kind | corner | sessions | session-minutes | budget |\n";
  text += "|---|---|---|---|---|---|\n";
  std::size_t sessions = 0;
  for (const BudgetUnit& unit : budget.units) {
    if (unit.counted) {
      text += fmt::format("| {} | {} | {} | {} | {} | |\n", unit.unit, unit.kind, unit.corner, unit.figures.sessions,
                          minutes_text(unit.figures.session_seconds / 60));
      sessions += unit.figures.sessions;
    } else {
      text += fmt::format("| {} | {} | {} | not found | not counted | {} |\n", unit.unit, unit.kind, unit.corner,
                          unit.note);
    }
  }
  text += fmt::format("| sample | | | {} | {} | {} |\n", sessions, minutes_text(budget.sample_session_minutes),
                      budget.past_ceiling() ? "PAST THE CEILING" : "within the ceiling");
  text += fmt::format("| outside ngspice | | | | {} | {} wall less {} / {} |\n",
                      minutes_text(budget.non_ngspice_minutes()), minutes_text(budget.wall_minutes),
                      minutes_text(budget.sample_session_minutes), cores);
  text += fmt::format("| ceiling | | | | {} | {} x ({} - {}) |\n", minutes_text(budget.ceiling_session_minutes()),
                      cores, limit, minutes_text(budget.non_ngspice_minutes()));

  // Steps
  text += "\n| step | wall minutes |\n|---|---|\n";
  for (const StepTime& step : steps.steps)
    text += fmt::format("| {} | {} |\n", step.name, minutes_text(step.wall_seconds / 60));
  text += fmt::format("| total | {} |\n", minutes_text(steps.total_wall_seconds / 60));

  // signoff checks
  if (!signoff_runs.empty()) {
    text += "\n| signoff run | check | status | wall seconds |\n|---|---|---|---|\n";
    for (const SignoffTimes& run : signoff_runs)
      for (const SignoffCheckTime& check : run.checks)
        text += fmt::format("| {} | {} | {} | {:.1f} |\n", run.name, check.check, check.status, check.wall_seconds);
  }
  return text;
}

}  // namespace ct
