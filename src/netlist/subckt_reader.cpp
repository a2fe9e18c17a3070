// ---------------------------------------------------------------------------
// subckt_reader.cpp - one .subckt of a SPICE file
// ---------------------------------------------------------------------------
#include "netlist/subckt_reader.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

namespace {

struct LogicalLine {
  std::string text;
  int line_number = 0;  // of its first physical line
};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// Inline comment: ngspice's '$' or ';' after white space
std::string strip_inline_comment(const std::string& text) {
  for (std::size_t i = 1; i < text.size(); ++i) {
    if ((text[i] == '$' || text[i] == ';') && std::isspace(static_cast<unsigned char>(text[i - 1])))
      return text.substr(0, i);
  }
  return text;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

// Join '+' continuations, drop comments and blank lines
std::vector<LogicalLine> logical_lines(const std::string& text, const std::string& source) {
  std::vector<LogicalLine> lines;
  std::istringstream stream(text);
  std::string raw;
  int line_number = 0;
  while (std::getline(stream, raw)) {
    ++line_number;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '*') continue;
    line = trim(strip_inline_comment(line));
    if (line[0] == '+') {
      if (lines.empty())
        throw Error(source + ":" + std::to_string(line_number) +
                    ": continuation line '+' with no line before it");
      lines.back().text += " " + trim(line.substr(1));
      continue;
    }
    lines.push_back({line, line_number});
  }
  return lines;
}

bool is_port_name(const std::string& word) {
  return word.find_first_of("=(),{}\"'") == std::string::npos;
}

std::string where(const std::string& source, int line_number) {
  return source + ":" + std::to_string(line_number) + ": ";
}

// Minimal shape of an element line, so that counting never skips one
void check_body_line(const LogicalLine& line, const std::string& source) {
  const auto words = split_words(line.text);
  const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(line.text[0])));
  if (kind == '.') return;
  if (!std::isalpha(static_cast<unsigned char>(kind)))
    throw Error(where(source, line.line_number) + "garbled line '" + line.text + "'");
  std::size_t needed = 0;
  if (kind == 'r' || kind == 'c') needed = 4;  // name, two nodes, value
  if (kind == 'm') needed = 6;                 // name, d g s b, model
  if (kind == 'x') needed = 3;                 // name, a node, subckt
  if (words.size() < needed)
    throw Error(where(source, line.line_number) + "garbled element line '" + line.text + "'");
  if (kind == 'x' && instance_model(line.text).empty())
    throw Error(where(source, line.line_number) + "instance line without a subckt name '" +
                line.text + "'");
}

}  // namespace

std::string instance_model(const std::string& line) {
  const auto words = split_words(line);
  if (words.empty()) return "";
  const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
  if (kind == 'm') return words.size() >= 6 ? words[5] : "";
  if (kind != 'x') return "";
  // Subckt name: the last word that is not a parameter
  std::vector<std::string> plain;
  for (std::size_t i = 1; i < words.size(); ++i)
    if (words[i].find('=') == std::string::npos) plain.push_back(words[i]);
  return plain.size() >= 2 ? plain.back() : "";
}

Subckt parse_subckt(const std::string& text, const std::string& name, const std::string& source) {
  const auto lines = logical_lines(text, source);
  std::size_t index = 0;

  // Find .subckt NAME
  Subckt subckt;
  int opened_at = 0;
  for (; index < lines.size(); ++index) {
    const auto words = split_words(lines[index].text);
    if (lower(words[0]) != ".subckt") continue;
    if (words.size() < 2)
      throw Error(where(source, lines[index].line_number) + "garbled .subckt line without a name");
    if (words[1] != name) continue;
    if (words.size() < 3)
      throw Error(where(source, lines[index].line_number) + "garbled .subckt line: " + name +
                  " has no ports");
    std::set<std::string> seen;
    for (std::size_t i = 2; i < words.size(); ++i) {
      if (!is_port_name(words[i]))
        throw Error(where(source, lines[index].line_number) + "garbled .subckt line: port '" +
                    words[i] + "' of " + name + " is not a node name");
      if (!seen.insert(words[i]).second)
        throw Error(where(source, lines[index].line_number) + "garbled .subckt line: port '" +
                    words[i] + "' of " + name + " appears twice");
      subckt.ports.push_back(words[i]);
    }
    subckt.name = name;
    subckt.source = source;
    opened_at = lines[index].line_number;
    ++index;
    break;
  }
  if (subckt.name.empty()) throw Error(source + ": no .subckt " + name);

  // Body up to .ends
  for (; index < lines.size(); ++index) {
    const auto words = split_words(lines[index].text);
    const std::string directive = lower(words[0]);
    if (directive == ".ends") {
      if (words.size() >= 2 && words[1] != name)
        throw Error(where(source, lines[index].line_number) + ".ends " + words[1] +
                    " closes .subckt " + name);
      return subckt;
    }
    if (directive == ".subckt" || directive == ".end")
      throw Error(where(source, lines[index].line_number) + "truncated .subckt " + name +
                  " (opened at line " + std::to_string(opened_at) + "): " + words[0] +
                  " before its .ends");
    check_body_line(lines[index], source);
    subckt.lines.push_back(lines[index].text);
  }
  throw Error(source + ": truncated .subckt " + name + " (opened at line " +
              std::to_string(opened_at) + "): no .ends");
}

Subckt read_subckt(const std::string& path, const std::string& name) {
  return parse_subckt(read_text_file(path, "SPICE file"), name, path);
}

DeviceCount count_devices(const Subckt& subckt) {
  DeviceCount count;
  for (const auto& line : subckt.lines) {
    const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));
    if (kind == 'r') {
      ++count.resistors;
    } else if (kind == 'c') {
      ++count.capacitors;
    } else if (kind != '.') {
      const std::string model = lower(instance_model(line));
      const std::string prefix = "sky130_fd_pr__";
      const bool fet = model.compare(0, prefix.size(), prefix) == 0 &&
                       model.find("fet", prefix.size()) != std::string::npos;
      if (fet)
        ++count.transistors;
      else
        ++count.others;
    }
  }
  return count;
}

std::string subckt_text(const Subckt& subckt) {
  std::string text = ".subckt " + subckt.name;
  for (const auto& port : subckt.ports) text += " " + port;
  text += "\n";
  for (const auto& line : subckt.lines) text += line + "\n";
  text += ".ends\n";
  return text;
}

}  // namespace ct
