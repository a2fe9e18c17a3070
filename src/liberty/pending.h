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

// What the liberty rows leave out of one library at one corner
struct LibertyPending {
  bool whole_corner = false;
  std::string corner_key;
  std::string corner_reason;
  std::map<std::string, std::string> cells;      // full cell name -> reason
  std::map<std::string, std::string> cell_keys;  // full cell name -> the row's key
};

// Liberty rows of one corner that apply to the library file at
// library_path, of netlist kind `kind`. A row applies where its NAME is * or
// stands for a signoff configuration (configurations_named, in the pending
// file's folder, with the project root one folder up) that writes that
// library: a cell row where a [[corner]] lib names the file, a corner row by
// configuration_covers_corner. A row of the plain kind's configuration so
// never leaves out an rc cell. Every liberty row's NAME is resolved, whatever
// its corner. A liberty row of another shape, or a NAME that stands for no
// configuration, throws.
LibertyPending liberty_pending(const std::vector<PendingRow>& rows, const std::string& corner,
                               const std::string& kind, const std::string& library_path,
                               const std::string& source);

}  // namespace ct
