// ---------------------------------------------------------------------------
// ct_parser.cpp - reads the CT lines a deck prints
// ---------------------------------------------------------------------------
#include "spice/ct_parser.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "core/types.h"

namespace ct {

namespace {

bool is_ct_line(const std::string& line) {
  return line.compare(0, 2, "CT") == 0 && (line.size() == 2 || line[2] == ' ' || line[2] == '\t');
}

CtRecord parse_line(const std::string& line, std::size_t number) {
  auto fail = [&](const std::string& why) {
    throw Error("CT line " + std::to_string(number) + ": " + why + ": \"" + line + "\"");
  };
  CtRecord record;
  std::istringstream words(line.substr(2));
  std::string word;
  while (words >> word) {
    const std::size_t equals = word.find('=');
    if (equals == std::string::npos || equals == 0) fail("\"" + word + "\" is not key=value");
    const std::string key = word.substr(0, equals);
    const std::string text = word.substr(equals + 1);
    if (text.empty()) fail("key " + key + " has no value");
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno == ERANGE) fail("value of " + key + " is not a number");
    if (!std::isfinite(value)) fail("value of " + key + " is not finite");
    if (!record.emplace(key, value).second) fail("key " + key + " given twice");
  }
  return record;
}

}  // namespace

std::string ct_lines(const std::string& output) {
  std::istringstream lines(output);
  std::string line, text;
  while (std::getline(lines, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (is_ct_line(line)) text += line + "\n";
  }
  return text;
}

std::vector<CtRecord> parse_ct_lines(const std::string& output, const std::vector<std::string>& expected_keys,
                                     std::size_t expected_lines) {
  std::vector<CtRecord> records;
  std::istringstream lines(ct_lines(output));
  std::string line;
  while (std::getline(lines, line)) {
    records.push_back(parse_line(line, records.size() + 1));
    for (const std::string& key : expected_keys)
      if (!records.back().count(key))
        throw Error("CT line " + std::to_string(records.size()) + ": missing key " + key + ": \"" + line + "\"");
  }
  if (expected_lines != kAnyLineCount && records.size() != expected_lines)
    throw Error("expected " + std::to_string(expected_lines) + " CT lines, found " + std::to_string(records.size()));
  return records;
}

}  // namespace ct
