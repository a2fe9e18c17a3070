// ---------------------------------------------------------------------------
// pending.cpp - rows of the signoff pending file
// ---------------------------------------------------------------------------
#include "liberty/pending.h"

#include <filesystem>
#include <set>
#include <sstream>

#include "core/text_file.h"
#include "core/types.h"
#include "liberty/signoff_config.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::size_t start = 0;
  while (true) {
    std::size_t end = text.find(separator, start);
    parts.push_back(text.substr(start, end == std::string::npos ? end : end - start));
    if (end == std::string::npos) return parts;
    start = end + 1;
  }
}

}  // namespace

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source) {
  std::vector<PendingRow> rows;
  std::istringstream lines(text);
  int line_number = 0;
  for (std::string line; std::getline(lines, line);) {
    ++line_number;
    std::string body = trim_blanks(line);
    if (body.empty() || body.front() == '#') continue;
    auto fail = [&](const std::string& why) {
      throw Error(source + ":" + std::to_string(line_number) + ": " + why + ": \"" + body + "\"");
    };
    PendingRow row;
    row.line = line_number;
    std::size_t key_end = body.find_first_of(" \t");
    row.key = body.substr(0, key_end);
    row.reason = key_end == std::string::npos ? "" : trim_blanks(body.substr(key_end));
    if (row.reason.empty()) fail("pending row without a reason");
    std::vector<std::string> parts = split(row.key, ':');
    // signoff's keys are NAME:CHECK or NAME:CHECK:ITEM; the project's own rows are NAME:ITEM
    if (parts.size() != 2 && parts.size() != 3) fail("pending key is not NAME:CHECK or NAME:CHECK:ITEM");
    for (const auto& part : parts)
      if (part.empty()) fail("pending key has an empty part");
    row.name = parts[0];
    row.area = parts[1];
    row.path = parts.size() == 3 ? parts[2] : "";
    rows.push_back(std::move(row));
  }
  return rows;
}

std::vector<PendingRow> read_pending_file(const std::string& path) {
  return parse_pending(read_text_file(path, "pending file"), path);
}

std::vector<PendingRow> accuracy_gate_rows(const std::vector<PendingRow>& rows) {
  static const std::set<std::string> gate_items = {"kit_median", "unseen_points", "held_out_points",
                                                   "timed_paths", "constraints_direct"};
  std::vector<PendingRow> gates;
  for (const auto& row : rows) {
    std::vector<std::string> parts = split(row.area, '/');
    bool kit_median = row.area == "reference";
    bool own_gate =
        row.name == "sow" && parts.size() >= 2 && parts[0] == "check" && gate_items.count(parts[1]) > 0;
    if (kit_median || own_gate) gates.push_back(row);
  }
  return gates;
}

LibertyPending liberty_pending(const std::vector<PendingRow>& rows, const std::string& corner,
                               const std::string& kind, const std::string& library_path,
                               const std::string& source) {
  const fs::path folder = fs::absolute(source).parent_path();
  const std::string project_root = folder.parent_path().string();
  LibertyPending pending;
  for (const auto& row : rows) {
    if (row.area != "liberty") continue;
    std::vector<std::string> parts = split(row.path, '/');
    bool shaped = (parts.size() == 2 || parts.size() == 3) && parts.back() == "present";
    for (const auto& part : parts)
      if (part.empty()) shaped = false;
    if (!shaped)
      throw Error(source + ":" + std::to_string(row.line) + ": liberty row " + row.key +
                  " is neither NAME:liberty:CELL/CORNER/present nor NAME:liberty:CORNER/present");

    // Configurations of the row
    const bool corner_row = parts.size() == 2;
    bool applies = row.name == "*";
    try {
      for (const SignoffConfiguration& configuration : configurations_named(row.name, folder.string(), project_root))
        applies = applies || (corner_row ? configuration_covers_corner(configuration, parts[0], kind, library_path)
                                         : configuration_names_library(configuration, library_path));
    } catch (const Error& error) {
      throw Error(source + ":" + std::to_string(row.line) + ": " + error.what());
    }
    if (!applies) continue;

    if (corner_row && parts[0] == corner) {
      pending.whole_corner = true;
      pending.corner_key = row.key;
      pending.corner_reason = row.reason;
    } else if (parts.size() == 3 && parts[1] == corner) {
      pending.cells[parts[0]] = row.reason;
      pending.cell_keys[parts[0]] = row.key;
    }
  }
  return pending;
}

}  // namespace ct
