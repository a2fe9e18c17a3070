// ---------------------------------------------------------------------------
// constraint_check.cpp - judges of direct runs against a search
// ---------------------------------------------------------------------------
#include "measure/constraint_check.h"

#include <cmath>
#include <string>

#include <fmt/format.h>

#include "core/types.h"
#include "measure/constraint_search.h"

namespace ct {

namespace {

double required(const CtRecord& record, const char* key, const std::string& where) {
  const auto found = record.find(key);
  if (found == record.end()) throw Error(fmt::format("{}: a CT line has no {}", where, key));
  if (!std::isfinite(found->second)) throw Error(fmt::format("{}: {} = {} is not finite", where, key, found->second));
  return found->second;
}

void require_positive(const char* name, double value) {
  if (!(std::isfinite(value) && value > 0)) throw Error(fmt::format("{} {} is not positive and finite", name, value));
}

std::string clk_q_text(const DirectRun& run) {
  if (!run.captured) return "no capture";
  if (!run.clk_q_ns) throw Error(fmt::format("the run at {} ns captures but has no CLK to Q", run.offset_ns));
  return fmt::format("CLK to Q {} ns", *run.clk_q_ns);
}

}  // namespace

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

std::vector<DirectRun> read_direct_runs(const std::vector<CtRecord>& records,
                                        const std::vector<std::pair<double, double>>& requested) {
  if (requested.empty()) throw Error("direct runs: none requested");
  for (const auto& [offset_ns, load_pf] : requested)
    if (!(std::isfinite(offset_ns) && std::isfinite(load_pf) && load_pf >= 0))
      throw Error(fmt::format("direct runs: requested offset_ns {} and load_pf {}", offset_ns, load_pf));

  // Lines by run number
  std::vector<const CtRecord*> by_run(requested.size(), nullptr);
  for (const CtRecord& record : records) {
    const double run = required(record, "run", "direct runs");
    if (run != std::floor(run) || run < 0 || run >= static_cast<double>(requested.size()))
      throw Error(fmt::format("direct runs: run {} lies outside 0 to {}", run, requested.size() - 1));
    const auto number = static_cast<std::size_t>(run);
    if (by_run[number]) throw Error(fmt::format("direct run {}: printed twice", number));
    by_run[number] = &record;
  }

  std::vector<DirectRun> runs;
  for (std::size_t number = 0; number < requested.size(); ++number) {
    const std::string where = fmt::format("direct run {}", number);
    if (!by_run[number]) throw Error(where + ": not printed");
    const CtRecord& line = *by_run[number];
    const auto& [offset_ns, load_pf] = requested[number];

    // Printed against requested
    const double printed_offset_ns = required(line, "offset_ns", where);
    const double printed_load_pf = required(line, "load_pf", where);
    if (!matches_printed(printed_offset_ns, offset_ns))
      throw Error(fmt::format("{}: offset_ns {} where {} was requested", where, printed_offset_ns, offset_ns));
    if (!matches_printed(printed_load_pf, load_pf))
      throw Error(fmt::format("{}: load_pf {} where {} was requested", where, printed_load_pf, load_pf));

    // Capture and CLK to Q
    const double captured = required(line, "captured", where);
    if (captured != 0 && captured != 1)
      throw Error(fmt::format("{}: captured = {} is garbled, neither 0 nor 1", where, captured));
    const bool has_clk_q = line.count("clk_q_ns") > 0;
    if (captured == 1 && !has_clk_q) throw Error(where + ": captured=1 but no clk_q_ns");
    if (captured == 0 && has_clk_q) throw Error(where + ": captured=0 but a clk_q_ns is printed");
    DirectRun run{offset_ns, load_pf, captured == 1, std::nullopt};
    if (has_clk_q) run.clk_q_ns = required(line, "clk_q_ns", where);
    runs.push_back(run);
  }
  return runs;
}

double pick_pushout_reference(const std::vector<DirectRun>& runs, double offset_ns, double q_load_pf) {
  if (!std::isfinite(offset_ns)) throw Error(fmt::format("pushout reference: offset_ns {} is not finite", offset_ns));
  // A load of 0 would pick the unloaded run, whose CLK to Q is not the reference
  require_positive("pushout reference: q_load_pf", q_load_pf);

  const DirectRun* match = nullptr;
  for (const DirectRun& run : runs) {
    if (run.load_pf != q_load_pf || !matches_printed(run.offset_ns, offset_ns)) continue;
    if (match) throw Error(fmt::format("pushout reference: two runs at {} ns and {} pF", offset_ns, q_load_pf));
    match = &run;
  }
  if (!match) throw Error(fmt::format("pushout reference: no run at {} ns and {} pF", offset_ns, q_load_pf));
  if (!match->captured)
    throw Error(fmt::format("pushout reference: the run at {} ns and {} pF does not capture", offset_ns, q_load_pf));
  if (!match->clk_q_ns)
    throw Error(fmt::format("pushout reference: the run at {} ns and {} pF captures but has no CLK to Q", offset_ns,
                            q_load_pf));
  return *match->clk_q_ns;
}

// ---------------------------------------------------------------------------
// Judges
// ---------------------------------------------------------------------------

void judge_pushout_limit(double pushout_limit_ns, double loaded_clk_q_ns, double pushout_pct, double tolerance_pct,
                         std::ostream& out) {
  require_positive("pushout limit", pushout_limit_ns);
  require_positive("loaded CLK to Q", loaded_clk_q_ns);
  require_positive("pushout_pct", pushout_pct);
  require_positive("tolerance_pct", tolerance_pct);

  const double ratio = pushout_limit_ns / loaded_clk_q_ns;
  const double expected = 1 + pushout_pct / 100;
  const std::string figures =
      fmt::format("pushout limit {:.4f} ns against a loaded CLK to Q of {:.4f} ns: the limit is {:.4f} times the "
                  "loaded CLK to Q",
                  pushout_limit_ns, loaded_clk_q_ns, ratio);
  if (!(std::fabs(ratio - expected) <= expected * tolerance_pct / 100))
    throw Error(fmt::format("{}, not {} within {}%", figures, expected, tolerance_pct));
  out << "celltiming measure: " << fmt::format("{}, within {}% of {}", figures, tolerance_pct, expected) << "\n";
}

void judge_captured_at_result(const DirectRun& at_result, std::ostream& out) {
  const std::string where = fmt::format("the direct run at {} ns and {} pF", at_result.offset_ns, at_result.load_pf);
  if (!at_result.captured) throw Error("Q does not capture at the returned offset: " + where + " holds the stored level");
  out << "celltiming measure: Q captures at the returned offset in " << where << "\n";
}

void judge_pushout_direct(const DirectRun& at_result, const DirectRun& one_unit_below, double pushout_limit_ns,
                          std::ostream& out) {
  require_positive("pushout limit", pushout_limit_ns);
  if (!(one_unit_below.offset_ns < at_result.offset_ns))
    throw Error(fmt::format("pushout direct runs: the run below lies at {} ns, not below the result's {} ns",
                            one_unit_below.offset_ns, at_result.offset_ns));

  const std::string figures =
      fmt::format("pushout result {} ns: {}, one unit below at {} ns: {}, limit {} ns", at_result.offset_ns,
                  clk_q_text(at_result), one_unit_below.offset_ns, clk_q_text(one_unit_below), pushout_limit_ns);
  if (!(at_result.captured && *at_result.clk_q_ns <= pushout_limit_ns))
    throw Error(figures + ", so the result fails the pushout criterion");
  if (one_unit_below.captured && *one_unit_below.clk_q_ns <= pushout_limit_ns)
    throw Error(figures + ", so the boundary lies more than one unit below the result");
  out << "celltiming measure: " << figures << "\n";
}

double scan_boundary(const std::vector<DirectRun>& scan) {
  if (scan.empty()) throw Error("direct scan: no runs");
  for (std::size_t number = 0; number < scan.size(); ++number) {
    if (!std::isfinite(scan[number].offset_ns))
      throw Error(fmt::format("direct scan: offset_ns {} is not finite", scan[number].offset_ns));
    if (number > 0 && !(scan[number].offset_ns > scan[number - 1].offset_ns))
      throw Error(fmt::format("direct scan: offset_ns {} follows {}, not strictly increasing", scan[number].offset_ns,
                              scan[number - 1].offset_ns));
  }

  std::size_t above_failing = 0;
  for (std::size_t number = 0; number < scan.size(); ++number)
    if (!scan[number].captured) above_failing = number + 1;
  if (above_failing == 0)
    throw Error(fmt::format("direct scan: every run from {} to {} ns captures, so the boundary lies below it",
                            scan.front().offset_ns, scan.back().offset_ns));
  if (above_failing == scan.size())
    throw Error(fmt::format("direct scan: the run at {} ns, the scan's highest, does not capture, so the boundary "
                            "lies above it",
                            scan.back().offset_ns));
  return scan[above_failing].offset_ns;
}

void judge_pass_fail_scan(const std::vector<DirectRun>& scan, double result_offset_ns, double unit_ns,
                          std::ostream& out) {
  require_positive("unit_ns", unit_ns);

  const double boundary_ns = scan_boundary(scan);
  const double distance_ns = std::fabs(boundary_ns - result_offset_ns);
  const std::string figures = fmt::format("pass-fail result {} ns and the scan's boundary {} ns lie {:.3f} units apart",
                                          result_offset_ns, boundary_ns, distance_ns / unit_ns);
  if (!(distance_ns <= unit_ns || matches_printed(distance_ns, unit_ns)))
    throw Error(figures + ", more than one");
  out << "celltiming measure: " << figures << "\n";
}

}  // namespace ct
