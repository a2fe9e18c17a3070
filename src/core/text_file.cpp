// ---------------------------------------------------------------------------
// text_file.cpp - whole-file reads of the project's text inputs
// ---------------------------------------------------------------------------
#include "core/text_file.h"

#include <cctype>

#include <fstream>
#include <sstream>

#include "core/types.h"

namespace ct {

// Binary mode so that the text a parser sees, and the line numbers it
// reports, are the file's own on every platform.
std::string read_text_file(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + what + " " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<std::string> split_words(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::string trim_blanks(const std::string& text) {
  const std::size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const std::size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string lower_case(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace ct
