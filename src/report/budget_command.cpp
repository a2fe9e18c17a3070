// ---------------------------------------------------------------------------
// budget_command.cpp - the celltiming budget subcommand
// ---------------------------------------------------------------------------
#include "report/budget_command.h"

#include <fstream>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include "core/types.h"
#include "report/ci_budget.h"
#include "report/session_totals.h"

namespace ct {

namespace {

struct BudgetRequest {
  std::string steps_path = "build/reports/ci_steps.txt";
  std::string run_root = "build/run";
  std::vector<std::string> signoff_folders;
  std::string out_path;
  double limit_minutes = ci_limit_minutes;
};

}  // namespace

void add_budget_subcommand(CLI::App& app) {
  auto request = std::make_shared<BudgetRequest>();
  CLI::App* budget = app.add_subcommand(
      "budget", "Session-minutes of each CI unit, the minutes outside ngspice and the ceiling, from a CI run");
  budget->add_option("--steps", request->steps_path, "Step timings of the run (tools/ci_step.sh)")
      ->capture_default_str();
  budget->add_option("--run", request->run_root, "Run folder, searched for session folders (deck.sp)")
      ->capture_default_str();
  budget->add_option("--signoff", request->signoff_folders, "Output folder of a signoff run (report.json)");
  budget->add_option("--limit-minutes", request->limit_minutes, "Wall limit of one CI run")->capture_default_str();
  budget->add_option("-o,--output", request->out_path, "Also write the tables to this file");
  budget->callback([request]() {
    const CiSteps steps = read_ci_steps(request->steps_path);
    const SessionTotals totals = read_session_totals(request->run_root);
    std::vector<SignoffTimes> signoff_runs;
    for (const std::string& folder : request->signoff_folders) signoff_runs.push_back(read_signoff_times(folder));

    const CiBudget budget = ci_budget(steps, totals, signoff_runs, request->limit_minutes);
    const std::string text = text_ci_budget(budget, steps, signoff_runs);
    std::cout << text;
    if (request->out_path.empty()) return;
    std::ofstream out(request->out_path, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out) throw Error("cannot write " + request->out_path);
  });
}

}  // namespace ct
