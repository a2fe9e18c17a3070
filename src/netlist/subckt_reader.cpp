// ---------------------------------------------------------------------------
// subckt_reader.cpp - one .subckt of a SPICE file
// ---------------------------------------------------------------------------
#include "netlist/subckt_reader.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <regex>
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

// Inline comment: ngspice's '$' or ';' after white space
std::string strip_inline_comment(const std::string& text) {
  for (std::size_t i = 1; i < text.size(); ++i) {
    if ((text[i] == '$' || text[i] == ';') && std::isspace(static_cast<unsigned char>(text[i - 1])))
      return text.substr(0, i);
  }
  return text;
}

// Join '+' continuations, drop comments and blank lines
std::vector<LogicalLine> logical_lines(const std::string& text, const std::string& source) {
  std::vector<LogicalLine> lines;
  std::istringstream stream(text);
  std::string raw;
  int line_number = 0;
  while (std::getline(stream, raw)) {
    ++line_number;
    std::string line = trim_blanks(raw);
    if (line.empty() || line[0] == '*') continue;
    line = trim_blanks(strip_inline_comment(line));
    if (line[0] == '+') {
      if (lines.empty())
        throw Error(source + ":" + std::to_string(line_number) +
                    ": continuation line '+' with no line before it");
      lines.back().text += " " + trim_blanks(line.substr(1));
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

  // A spaced "w = 1" would make 1 the model
  if (kind == 'x' || kind == 'm')
    for (const auto& word : words)
      if (word.front() == '=' || word.back() == '=')
        throw Error(where(source, line.line_number) + "garbled parameter '" + word + "' in '" +
                    line.text + "'");
  if (kind == 'x' && instance_model(line.text).empty())
    throw Error(where(source, line.line_number) + "instance line without a subckt name '" +
                line.text + "'");
}

bool is_transistor(const std::string& line) {
  const std::string model = lower_case(instance_model(line));
  const std::string prefix = "sky130_fd_pr__";
  return model.compare(0, prefix.size(), prefix) == 0 &&
         model.find("fet", prefix.size()) != std::string::npos;
}

// Mantissa times ten to the power of its suffix's exponent plus `shift`.
// Powers of ten are built by whole multiplications and applied by division
// when negative, so that 650000u and 0.65 give exactly the same double.
double scaled_number(const std::string& word, int shift, const std::string& context) {
  static const std::regex shape(
      R"(([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*))");
  static const std::map<std::string, int> suffix_exponent = {
      {"", 0}, {"f", -15}, {"p", -12}, {"n", -9}, {"u", -6}, {"m", -3},
      {"k", 3}, {"meg", 6}, {"g", 9}, {"t", 12}, {"mil", -6}};
  std::smatch match;
  if (!std::regex_match(word, match, shape))
    throw Error(context + "'" + word + "' is not a SPICE number");
  const std::string suffix = lower_case(match[2].str());
  const auto found = suffix_exponent.find(suffix);
  if (found == suffix_exponent.end())
    throw Error(context + "'" + word + "' has an unknown scale suffix '" + suffix + "'");

  double mantissa = 0;
  try {
    mantissa = std::stod(match[1].str());
  } catch (const std::exception&) {
    throw Error(context + "'" + word + "' is out of range");
  }
  if (suffix == "mil") mantissa *= 25.4;
  const int exponent = found->second + shift;
  double power = 1;
  for (int i = 0; i < std::abs(exponent); ++i) power *= 10;
  return exponent < 0 ? mantissa / power : mantissa * power;
}

// .option scale of the whole file in um; 1 when the file sets none
double length_unit_um(const std::vector<LogicalLine>& lines, const std::string& source) {
  double unit_um = 0;
  for (const auto& line : lines) {
    const auto words = split_words(line.text);
    const std::string directive = lower_case(words[0]);
    if (directive != ".option" && directive != ".options" && directive != ".opt") continue;
    for (std::size_t i = 1; i < words.size(); ++i) {
      const std::string word = lower_case(words[i]);
      if (word.compare(0, 5, "scale") != 0) continue;
      const std::string context = where(source, line.line_number) + "option scale: ";
      if (word.size() < 7 || word[5] != '=')
        throw Error(context + "garbled '" + words[i] + "'");
      const double value_um = scaled_number(words[i].substr(6), 6, context);
      if (!(value_um > 0)) throw Error(context + "'" + words[i] + "' is not positive");
      if (unit_um != 0 && value_um != unit_um)
        throw Error(context + "'" + words[i] + "' differs from an earlier scale");
      unit_um = value_um;
    }
  }
  return unit_um == 0 ? 1 : unit_um;
}

}  // namespace

double spice_number(const std::string& word, const std::string& context) {
  return scaled_number(word, 0, context);
}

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
    if (lower_case(words[0]) != ".subckt") continue;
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
  subckt.length_unit_um = length_unit_um(lines, source);

  // Body up to .ends
  for (; index < lines.size(); ++index) {
    const auto words = split_words(lines[index].text);
    const std::string directive = lower_case(words[0]);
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
      if (is_transistor(line))
        ++count.transistors;
      else
        ++count.others;
    }
  }
  return count;
}

std::vector<Transistor> read_transistors(const Subckt& subckt) {
  std::vector<Transistor> transistors;
  for (const auto& line : subckt.lines) {
    if (!is_transistor(line)) continue;
    const auto words = split_words(line);
    const std::string context = subckt.source + ": " + words[0] + " of " + subckt.name + ": ";

    // Parameters by lower-case key
    std::map<std::string, std::string> parameters;
    for (const auto& word : words) {
      const auto equals = word.find('=');
      if (equals == std::string::npos) continue;
      if (!parameters.emplace(lower_case(word.substr(0, equals)), word.substr(equals + 1)).second)
        throw Error(context + "parameter " + word.substr(0, equals) + " given twice");
    }
    auto positive = [&](const std::string& key, bool required, double unit) {
      const auto found = parameters.find(key);
      if (found == parameters.end()) {
        if (required) throw Error(context + "no " + key + "=");
        return 1.0;
      }
      const double value = spice_number(found->second, context + key + "=") * unit;
      if (!(value > 0)) throw Error(context + key + "=" + found->second + " is not positive");
      return value;
    };

    Transistor transistor;
    transistor.model = lower_case(instance_model(line));
    transistor.width_um = positive("w", true, subckt.length_unit_um);
    transistor.length_um = positive("l", true, subckt.length_unit_um);
    transistor.multiplier = positive("m", false, 1);
    transistor.fingers = positive("nf", false, 1);
    transistors.push_back(transistor);
  }
  return transistors;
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
