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
  std::string name;  // configuration name or "*"
  std::string area;  // liberty, ...
  std::string path;  // liberty: CELL/CORNER/present or CORNER/present
  std::string reason;
  int line = 0;
};

// Blank lines and lines starting with # are skipped; any other line must be a
// key of three non-empty colon-separated parts followed by a reason.
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source);
std::vector<PendingRow> read_pending_file(const std::string& path);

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
