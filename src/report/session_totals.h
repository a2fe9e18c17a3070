// ---------------------------------------------------------------------------
// session_totals.h - ngspice sessions, transients and seconds of run folders
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ct {

// Written by the runner into every run folder whose session ran ngspice
inline const char* const session_seconds_file = "session_seconds";

// Start of the line ngspice prints once per analysis
inline const char* const analysis_line_start = "Doing analysis at TEMP";

struct SessionFigures {
  std::size_t sessions = 0;
  std::size_t transients = 0;
  double session_seconds = 0;
};

// Cell runs lie at KIND/CORNER/CELL/SESSION under the run root and timed
// paths at paths/KIND/CORNER/PATH; a path batch has an empty cell
struct SessionGroup {
  std::string flow;  // "cells" | "paths"
  std::string kind;
  std::string corner;
  std::string cell;
  SessionFigures figures;
};

struct SessionTotals {
  std::vector<SessionGroup> groups;  // cells before paths, then by kind, corner and cell
  SessionFigures total;
};

// Lines of an ngspice log that start an analysis
std::size_t count_analyses(const std::string& log_text);

// True when a line of the deck runs a transient (tran or .tran)
bool deck_runs_tran(const std::string& deck_text);

// One non-negative number; anything else throws ct::Error naming the file
double read_session_seconds(const std::string& path);

// One session folder (it holds deck.sp). A missing ngspice.log or seconds
// file, or a log without an analysis for a deck that runs a transient,
// throws ct::Error naming the folder.
SessionFigures read_session_folder(const std::string& folder);

// Every session folder under run_root, grouped. A missing root, a root
// without sessions or a folder off both layouts throws ct::Error.
SessionTotals read_session_totals(const std::string& run_root);

// Header, one row a group and the total row
std::string text_session_totals(const std::string& run_root, const SessionTotals& totals);

}  // namespace ct
