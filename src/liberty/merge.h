// ---------------------------------------------------------------------------
// merge.h - one library from one-cell libraries
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.h"

namespace ct {

// A parsed input library and the file it came from
struct SourcedLibrary {
  std::string path;
  LibertyGroup library;
};

// Merge libraries written by the writer. Every library-level attribute,
// voltage_map and operating_conditions must agree; lu_table_template groups
// are merged by name (one name with another size throws); cells named in
// left_out are dropped, and the result may hold no cell, which
// merge_liberty_files judges. The library is renamed library_name.
LibertyGroup merge_libraries(const std::vector<SourcedLibrary>& inputs,
                             const std::string& library_name,
                             const std::set<std::string>& left_out);

struct MergeRequest {
  std::string kind;             // --kind
  std::string corner;           // --corner
  std::string pending_path;     // --pending, "" when not given
  std::string database_folder;  // --db: build/db/KIND/CORNER, one CELL.json per input cell
  std::string library_name;     // --name, "" for celltiming_KIND_CORNER
  std::string output_path;      // -o
  std::vector<std::string> input_paths;
  std::string provenance;       // written into the first comment
};

struct MergeResult {
  bool written = false;
  std::string message;                 // what was done, for the terminal
  std::vector<std::string> left_out;   // cells dropped by pending rows
};

// Rows of the pending file apply as liberty_pending says. Fails, writing
// nothing, when an input cell's database is missing, garbled or of another
// cell, kind or corner, when a cell whose database is marked missed has no
// present row, or when every cell is left out and no corner row leaves out
// the corner. With a corner row it writes nothing, removes the output of an
// earlier run and returns each cell's row and miss in the message.
MergeResult merge_liberty_files(const MergeRequest& request);

}  // namespace ct
