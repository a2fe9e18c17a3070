// ---------------------------------------------------------------------------
// pending.h - rows of the signoff pending file
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ct {

// One row `NAME:CHECK[:ITEM]  reason text`; area is the CHECK part
struct PendingRow {
  std::string key;
  std::string name;  // configuration name, "*" or sow
  std::string area;  // liberty, reference, ... or GROUP/ITEM of a sow row
  std::string path;  // liberty: CELL/CORNER/present or CORNER/present
  std::string reason;
  int line = 0;
};

// Blank lines and lines starting with # are skipped; any other line must be a
// key of three non-empty colon-separated parts followed by a reason.
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source);
std::vector<PendingRow> read_pending_file(const std::string& path);

// Rows that name an accuracy gate, in file order. The key decides, never the
// reason text. The key is split at its colons only, so the project's own row
// sow:check/timed_paths has name "sow", area "check/timed_paths" and no path.
// A gate row is either
//  - any row whose area is reference (NAME:reference or NAME:reference:ITEM),
//    the kit median of signoff, or
//  - a sow row whose area is check/ITEM, or check/ITEM/..., with ITEM one of
//    kit_median, unseen_points, held_out_points, timed_paths, constraints_direct.
std::vector<PendingRow> accuracy_gate_rows(const std::vector<PendingRow>& rows);

// What the liberty rows leave out of one corner
struct LibertyPending {
  bool whole_corner = false;
  std::string corner_reason;
  std::map<std::string, std::string> cells;  // full cell name -> reason
};

// Liberty rows of one corner; a liberty row of another shape throws
LibertyPending liberty_pending(const std::vector<PendingRow>& rows, const std::string& corner,
                               const std::string& source);

}  // namespace ct
