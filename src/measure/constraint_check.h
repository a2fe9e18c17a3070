// ---------------------------------------------------------------------------
// constraint_check.h - judges of direct runs against a search
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <ostream>
#include <utility>
#include <vector>

#include "spice/ct_parser.h"

namespace ct {

// One run at a requested offset and load on Q
struct DirectRun {
  double offset_ns;
  double load_pf;
  bool captured;
  std::optional<double> clk_q_ns;  // only where captured
};

// The CT run=K lines of a direct-run session, K from 0 to the count of
// requested (offset_ns, load_pf) pairs, in any order. The result follows
// `requested` and holds its values, not the printed ones. Throws ct::Error
// on a run missing, given twice or out of range, a missing or non-finite
// key, a printed offset or load other than the requested one, captured
// other than 0 or 1, or a clk_q_ns missing on a captured=1 line or present
// on a captured=0 one.
std::vector<DirectRun> read_direct_runs(const std::vector<CtRecord>& records,
                                        const std::vector<std::pair<double, double>>& requested);

// CLK to Q of the one run at offset_ns and exactly q_load_pf, which must
// be positive. Throws ct::Error where no run or two match, or the match
// does not capture.
double pick_pushout_reference(const std::vector<DirectRun>& runs, double offset_ns, double q_load_pf);

// The search's pushout limit over the loaded CLK to Q must lie within
// tolerance_pct of 1 + pushout_pct / 100. Prints the ratio to `out`, or
// throws ct::Error on a ratio outside that or an input that is not
// positive and finite.
void judge_pushout_limit(double pushout_limit_ns, double loaded_clk_q_ns, double pushout_pct,
                         double tolerance_pct, std::ostream& out);

// Throws ct::Error unless the run at a search's passing offset captures
void judge_captured_at_result(const DirectRun& at_result, std::ostream& out);

// The run at a pushout result must capture within the limit, and the run a
// plan's unit_ns below must not, so the boundary lies within one unit of
// the result. Throws ct::Error otherwise.
void judge_pushout_direct(const DirectRun& at_result, const DirectRun& one_unit_below, double pushout_limit_ns,
                          std::ostream& out);

// Lowest offset above the highest one that did not capture. Throws
// ct::Error on a scan not strictly increasing in offset, or a boundary
// outside it (every run captured, or the last did not).
double scan_boundary(const std::vector<DirectRun>& scan);

// The scan's boundary must lie within unit_ns of a pass-fail result.
// Throws ct::Error otherwise.
void judge_pass_fail_scan(const std::vector<DirectRun>& scan, double result_offset_ns, double unit_ns,
                          std::ostream& out);

}  // namespace ct
