// ---------------------------------------------------------------------------
// text_file.h - whole-file reads of the project's text inputs
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ct {

// The whole file at `path`, bytes as stored. `what` names the file for the
// message ("Magic layout", "LEF file", ...): a file that cannot be opened
// throws ct::Error "cannot read <what> <path>".
std::string read_text_file(const std::string& path, const std::string& what);

// White-space separated words of one line
std::vector<std::string> split_words(const std::string& text);

// The text without leading and trailing spaces, tabs, CR and LF
std::string trim_blanks(const std::string& text);

// ASCII letters in lower case, for names that a tool reads without case
std::string lower_case(std::string text);

}  // namespace ct
