// ---------------------------------------------------------------------------
// pending_command.cpp - the celltiming pending subcommand
// ---------------------------------------------------------------------------
#include "liberty/pending_command.h"

#include <iostream>
#include <memory>
#include <sstream>
#include <vector>

#include <fmt/format.h>

#include "core/text_file.h"
#include "core/types.h"
#include "liberty/pending.h"

namespace ct {

namespace {

const char* const header_start = "# Unmet figures";

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

}  // namespace

std::string print_pending(const std::string& path) {
  // Whole list
  const std::string text = read_text_file(path, "pending file");
  if (text.find_first_not_of(" \t\r\n\f\v") == std::string::npos)
    throw Error(fmt::format("{}: pending file is empty, without even its \"{}\" header", path, header_start));

  // Require the header line, to tell a garbled or cut list from a complete one
  const std::vector<std::string> lines = split_lines(text);
  const std::string first_line = trim_blanks(lines.front());
  if (first_line.rfind(header_start, 0) != 0)
    throw Error(fmt::format("{}:1: first line is not the \"{}\" header comment, so the list is "
                            "taken as garbled or cut: \"{}\"",
                            path, header_start, first_line));

  // Rows
  const std::vector<PendingRow> rows = parse_pending(text, path);

  // Accuracy gates
  const std::vector<PendingRow> gates = accuracy_gate_rows(rows);
  if (!gates.empty()) {
    std::string message;
    for (const auto& gate : gates)
      message += fmt::format("{}:{}: {} is an accuracy gate\n", path, gate.line, gate.key);
    message += fmt::format(
        "{}: {} of {} rows name an accuracy gate. An accuracy gate never stands on the pending list, "
        "because a model that misses one is left out of the library by its "
        "NAME:liberty:CELL/CORNER/present row instead.",
        path, gates.size(), rows.size());
    throw Error(message);
  }

  // Listing
  std::string listing = fmt::format("{}: unmet figures of the statement of work\n", path);
  for (const auto& row : rows) listing += trim_blanks(lines.at(row.line - 1)) + "\n";
  listing += fmt::format("{} {}\n", rows.size(), rows.size() == 1 ? "row" : "rows");
  return listing;
}

void add_pending_subcommand(CLI::App& app) {
  auto path = std::make_shared<std::string>();
  CLI::App* pending = app.add_subcommand("pending", "Print the list of unmet figures; fail on an accuracy gate in it");
  pending->add_option("file", *path, "Pending file, e.g. signoff/pending")->required();
  pending->callback([path]() { std::cout << print_pending(*path); });
}

}  // namespace ct
