// ---------------------------------------------------------------------------
// ci_budget.h - the CI table of session-minutes and its ceiling
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "report/session_totals.h"

namespace ct {

// The statement's bound on one CI run
constexpr double ci_limit_minutes = 60.0;

// ---------------------------------------------------------------------------
// Step timings
// ---------------------------------------------------------------------------

struct StepTime {
  std::string name;
  double wall_seconds = 0;
};

// build/reports/ci_steps.txt as tools/ci_step.sh writes it: one line
// "cores N" first, a line "step NAME WALL_SECONDS" for each step in the order
// run and one line "total WALL_SECONDS" last
struct CiSteps {
  std::size_t cores = 0;
  std::vector<StepTime> steps;
  double total_wall_seconds = 0;
};

// A missing file, a line off that layout, a number that is not finite or is
// negative, a missing cores or total line, a step after the total, or steps
// that add up to more than the total throw ct::Error naming the file
CiSteps read_ci_steps(const std::string& path);

// ---------------------------------------------------------------------------
// signoff checks
// ---------------------------------------------------------------------------

struct SignoffCheckTime {
  std::string check;
  std::string status;  // "pass" | "fail" | "open" | "n/a" ...
  double wall_seconds = 0;
};

struct SignoffTimes {
  std::string name;  // the configuration's name in report.json
  std::vector<SignoffCheckTime> checks;  // in the order of report.json
};

// FOLDER/report.json of one `signoff run`. A missing or unreadable report, a
// report without a name or checks, or a check without its status or seconds
// throws ct::Error naming the report.
SignoffTimes read_signoff_times(const std::string& folder);

// ---------------------------------------------------------------------------
// Budget
// ---------------------------------------------------------------------------

// One unit of the CI sample: a cell in one kind and corner, the timed paths
// of a kind and corner, or the faults of one signoff configuration
struct BudgetUnit {
  std::string unit;
  std::string kind;
  std::string corner;
  bool counted = false;  // false where no run folder of the unit was found
  SessionFigures figures;
  std::string note;
};

struct CiBudget {
  std::vector<BudgetUnit> units;  // cells, then paths, then faults
  std::size_t cores = 0;
  double wall_minutes = 0;
  double limit_minutes = ci_limit_minutes;
  double sample_session_minutes = 0;  // counted units only

  // Wall time that ngspice sessions did not fill: wall less session-minutes
  // over the cores
  double non_ngspice_minutes() const;
  // Session-minutes that fit the limit beside the non-ngspice minutes
  double ceiling_session_minutes() const;
  bool past_ceiling() const;
};

// The sample's units from the run's session totals. Each signoff run whose
// faults check ran adds a faults unit that is not counted: its sessions ran in
// signoff's copy of the project, whose run folders are removed, so their time
// stays among the non-ngspice minutes. A limit that is not positive throws
// ct::Error.
CiBudget ci_budget(const CiSteps& steps, const SessionTotals& totals, const std::vector<SignoffTimes>& signoff_runs,
                   double limit_minutes = ci_limit_minutes);

// Markdown: the CI table, then the steps and each signoff check with its
// wall time
std::string text_ci_budget(const CiBudget& budget, const CiSteps& steps,
                           const std::vector<SignoffTimes>& signoff_runs);

}  // namespace ct
