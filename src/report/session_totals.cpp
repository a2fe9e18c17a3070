// ---------------------------------------------------------------------------
// session_totals.cpp - ngspice sessions, transients and seconds of run folders
// ---------------------------------------------------------------------------
#include "report/session_totals.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>
#include <tuple>

#include <fmt/format.h>

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

namespace fs = std::filesystem;

namespace {

using GroupKey = std::tuple<std::string, std::string, std::string, std::string>;  // flow, kind, corner, cell

void add(SessionFigures& sum, const SessionFigures& figures) {
  sum.sessions += figures.sessions;
  sum.transients += figures.transients;
  sum.session_seconds += figures.session_seconds;
}

GroupKey group_of(const fs::path& folder, const std::string& run_root) {
  std::vector<std::string> levels;
  for (const fs::path& level : folder.lexically_relative(run_root)) levels.push_back(level.string());
  if (levels.size() == 4 && levels[0] == "paths") return {"paths", levels[1], levels[2], ""};
  if (levels.size() == 4) return {"cells", levels[0], levels[1], levels[2]};
  throw Error(folder.string() + " holds deck.sp but fits neither KIND/CORNER/CELL/SESSION nor " +
              "paths/KIND/CORNER/PATH under " + run_root);
}

}  // namespace

// ---------------------------------------------------------------------------
// One session folder
// ---------------------------------------------------------------------------

std::size_t count_analyses(const std::string& log_text) {
  std::istringstream lines(log_text);
  std::string line;
  std::size_t analyses = 0;
  while (std::getline(lines, line))
    if (trim_blanks(line).rfind(analysis_line_start, 0) == 0) ++analyses;
  return analyses;
}

bool deck_runs_tran(const std::string& deck_text) {
  std::istringstream lines(deck_text);
  std::string line;
  while (std::getline(lines, line)) {
    const std::vector<std::string> words = split_words(line);
    if (words.empty()) continue;
    const std::string first = lower_case(words[0]);
    if (first == "tran" || first == ".tran") return true;
  }
  return false;
}

double read_session_seconds(const std::string& path) {
  const std::string text = trim_blanks(read_text_file(path, "session seconds file"));
  const char* begin = text.c_str();
  char* end = nullptr;
  double seconds = NAN;
  if (!text.empty()) seconds = std::strtod(begin, &end);
  if (end != begin + text.size() || !std::isfinite(seconds))
    throw Error(path + ": '" + text + "' is not one number of seconds");
  if (seconds < 0) throw Error(path + ": session seconds " + text + " is negative");
  return seconds;
}

SessionFigures read_session_folder(const std::string& folder) {
  const fs::path root(folder);
  const fs::path log = root / "ngspice.log";
  const fs::path seconds = root / session_seconds_file;
  if (!fs::is_regular_file(log)) throw Error(folder + " holds deck.sp but no ngspice.log");
  if (!fs::is_regular_file(seconds))
    throw Error(folder + " holds deck.sp but no " + session_seconds_file + " (every session writes it after ngspice)");

  SessionFigures figures;
  figures.sessions = 1;
  figures.transients = count_analyses(read_text_file(log.string(), "ngspice log"));
  figures.session_seconds = read_session_seconds(seconds.string());
  if (figures.transients == 0 && deck_runs_tran(read_text_file((root / "deck.sp").string(), "deck")))
    throw Error(folder + ": deck.sp runs tran but ngspice.log holds no '" + analysis_line_start + "' line");
  return figures;
}

// ---------------------------------------------------------------------------
// Run root
// ---------------------------------------------------------------------------

SessionTotals read_session_totals(const std::string& run_root) {
  std::error_code error;
  if (!fs::is_directory(run_root, error)) throw Error("run folder " + run_root + " does not exist");

  // Session folders
  std::vector<fs::path> folders;
  fs::recursive_directory_iterator walk(run_root, error);
  for (; !error && walk != fs::recursive_directory_iterator(); walk.increment(error))
    if (walk->path().filename() == "deck.sp" && walk->is_regular_file()) folders.push_back(walk->path().parent_path());
  if (error) throw Error("cannot walk run folder " + run_root + ": " + error.message());
  if (folders.empty()) throw Error("run folder " + run_root + " holds no session (no folder with deck.sp)");
  std::sort(folders.begin(), folders.end());

  // Groups
  std::map<GroupKey, SessionFigures> grouped;
  SessionTotals totals;
  for (const fs::path& folder : folders) {
    const GroupKey key = group_of(folder, run_root);
    const SessionFigures figures = read_session_folder(folder.string());
    add(grouped[key], figures);
    add(totals.total, figures);
  }
  for (const auto& [key, figures] : grouped)
    totals.groups.push_back({std::get<0>(key), std::get<1>(key), std::get<2>(key), std::get<3>(key), figures});
  return totals;
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

std::string text_session_totals(const std::string& run_root, const SessionTotals& totals) {
  // Rows, the total last
  const std::array<const char*, 8> header = {"flow",     "kind",       "corner",          "cell",
                                             "sessions", "transients", "session_seconds", "session_minutes"};
  auto row_of = [](const std::string& flow, const std::string& kind, const std::string& corner,
                   const std::string& cell, const SessionFigures& figures) {
    return std::array<std::string, 8>{flow,
                                      kind,
                                      corner,
                                      cell,
                                      std::to_string(figures.sessions),
                                      std::to_string(figures.transients),
                                      fmt::format("{:.1f}", figures.session_seconds),
                                      fmt::format("{:.2f}", figures.session_seconds / 60)};
  };
  std::vector<std::array<std::string, 8>> rows;
  for (const SessionGroup& group : totals.groups)
    rows.push_back(row_of(group.flow, group.kind, group.corner, group.cell.empty() ? "-" : group.cell, group.figures));
  rows.push_back(row_of("total", "", "", "", totals.total));

  // Column widths
  std::array<std::size_t, 8> widths{};
  for (std::size_t column = 0; column < header.size(); ++column) {
    widths[column] = std::string(header[column]).size();
    for (const auto& row : rows) widths[column] = std::max(widths[column], row[column].size());
  }

  // Header
  std::string text = "ngspice sessions under " + run_root + "\n";
  text += "A session served from the cache runs no ngspice and leaves no run folder, so cache hits are not\n"
          "counted and their number is not known from these folders. A folder left by an earlier run is\n"
          "counted as found.\n\n";

  // Names to the left, figures to the right
  auto line_of = [&widths](const auto& cells) {
    std::string line;
    for (std::size_t column = 0; column < widths.size(); ++column) {
      if (column) line += "  ";
      line += column < 4 ? fmt::format("{:<{}}", cells[column], widths[column])
                         : fmt::format("{:>{}}", cells[column], widths[column]);
    }
    return line + "\n";
  };
  text += line_of(header);
  for (const auto& row : rows) text += line_of(row);
  return text;
}

}  // namespace ct
