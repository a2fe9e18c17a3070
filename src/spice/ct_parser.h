// ---------------------------------------------------------------------------
// ct_parser.h - reads the CT lines a deck prints
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ct {

// One "CT key=value ..." line
using CtRecord = std::map<std::string, double>;

// The lines of a simulator output whose first word is CT, joined by newlines
std::string ct_lines(const std::string& output);

// A search deck that stops where its window does not straddle prints fewer
// lines, so its reader counts them instead
constexpr std::size_t kAnyLineCount = static_cast<std::size_t>(-1);

// Parse every CT line of output. Throws ct::Error (with the line) on a word
// that is not key=value, a value that is not a finite number, a key given
// twice, a missing expected key, or a line count other than expected_lines
// (unless that is kAnyLineCount).
std::vector<CtRecord> parse_ct_lines(const std::string& output, const std::vector<std::string>& expected_keys,
                                     std::size_t expected_lines);

}  // namespace ct
