// ---------------------------------------------------------------------------
// area.cpp - cell size from the .mag and the LEF
// ---------------------------------------------------------------------------
#include "netlist/area.h"

#include <map>
#include <sstream>
#include <vector>

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

namespace {

// Lambda of each Magic tech on this machine, from the cifoutput
// "scalefactor 10 nanometers" of libs.tech/magic/sky130A.tech.
const std::map<std::string, double> lambda_um_of_tech = {{"sky130A", 0.010}};

std::string where(const std::string& source, int line_number) {
  return source + ":" + std::to_string(line_number) + ": ";
}

long whole_number(const std::string& word, const std::string& context) {
  std::size_t used = 0;
  long value = 0;
  try {
    value = std::stol(word, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != word.size()) throw Error(context + "'" + word + "' is not a whole number");
  return value;
}

double real_number(const std::string& word, const std::string& context) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(word, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != word.size()) throw Error(context + "'" + word + "' is not a number");
  return value;
}

}  // namespace

CellSize parse_mag_size(const std::string& text, const std::string& source) {
  std::istringstream stream(text);
  std::string line;
  int line_number = 0;
  bool header = false, ended = false, bbox_found = false;
  std::string tech;
  long scale_numerator = 1, scale_denominator = 1;  // Magic's default magscale
  long box[4] = {0, 0, 0, 0};

  while (std::getline(stream, line)) {
    ++line_number;
    const auto words = split_words(line);
    if (words.empty()) continue;
    // Header line
    if (!header) {
      if (words[0] != "magic") throw Error(where(source, line_number) + "not a Magic layout");
      header = true;
      continue;
    }
    const std::string at = where(source, line_number);
    if (words[0] == "tech") {
      if (words.size() != 2) throw Error(at + "garbled tech line '" + line + "'");
      tech = words[1];
    } else if (words[0] == "magscale") {
      if (words.size() != 3) throw Error(at + "garbled magscale line '" + line + "'");
      scale_numerator = whole_number(words[1], at + "magscale: ");
      scale_denominator = whole_number(words[2], at + "magscale: ");
      if (scale_numerator <= 0 || scale_denominator <= 0)
        throw Error(at + "magscale must be positive: '" + line + "'");
    } else if (words[0] == "string" && words.size() >= 2 && words[1] == "FIXED_BBOX") {
      if (words.size() != 6) throw Error(at + "garbled FIXED_BBOX line '" + line + "'");
      for (int i = 0; i < 4; ++i) box[i] = whole_number(words[2 + i], at + "FIXED_BBOX: ");
      if (box[2] <= box[0] || box[3] <= box[1])
        throw Error(at + "FIXED_BBOX has no extent: '" + line + "'");
      bbox_found = true;
    } else if (words.size() == 3 && words[0] == "<<" && words[1] == "end" && words[2] == ">>") {
      ended = true;
      break;
    }
  }

  if (!header) throw Error(source + ": empty Magic layout");
  if (!ended) throw Error(source + ": truncated Magic layout (no \"<< end >>\")");
  if (!bbox_found) throw Error(source + ": no FIXED_BBOX property");
  if (tech.empty()) throw Error(source + ": no tech line");
  const auto lambda = lambda_um_of_tech.find(tech);
  if (lambda == lambda_um_of_tech.end()) throw Error(source + ": unknown Magic tech '" + tech + "'");

  // File units: lambda times magscale
  const double unit_um =
      lambda->second * static_cast<double>(scale_numerator) / static_cast<double>(scale_denominator);
  CellSize size;
  size.width_um = static_cast<double>(box[2] - box[0]) * unit_um;
  size.height_um = static_cast<double>(box[3] - box[1]) * unit_um;
  return size;
}

CellSize read_mag_size(const std::string& mag_path) {
  return parse_mag_size(read_text_file(mag_path, "Magic layout"), mag_path);
}

CellSize parse_lef_size(const std::string& text, const std::string& cell, const std::string& source) {
  std::istringstream stream(text);
  std::string line;
  int line_number = 0, macro_line = 0;
  bool in_macro = false, size_found = false;
  CellSize size;

  while (std::getline(stream, line)) {
    ++line_number;
    const auto hash = line.find('#');
    const auto words = split_words(hash == std::string::npos ? line : line.substr(0, hash));
    if (words.empty()) continue;
    if (!in_macro) {
      if (words[0] == "MACRO" && words.size() >= 2 && words[1] == cell) {
        in_macro = true;
        macro_line = line_number;
      }
      continue;
    }
    const std::string at = where(source, line_number);
    if (words[0] == "END" && words.size() >= 2 && words[1] == cell) {
      if (!size_found) throw Error(source + ": MACRO " + cell + " has no SIZE");
      return size;
    }
    if (words[0] == "MACRO")
      throw Error(at + "truncated MACRO " + cell + " (line " + std::to_string(macro_line) +
                  "): MACRO " + (words.size() >= 2 ? words[1] : "") + " before END " + cell);
    if (words[0] == "SIZE") {
      if (words.size() != 5 || words[2] != "BY" || words[4] != ";")
        throw Error(at + "garbled SIZE line '" + line + "'");
      size.width_um = real_number(words[1], at + "SIZE: ");
      size.height_um = real_number(words[3], at + "SIZE: ");
      if (size.width_um <= 0 || size.height_um <= 0)
        throw Error(at + "SIZE must be positive: '" + line + "'");
      size_found = true;
    }
  }
  if (in_macro)
    throw Error(source + ": truncated MACRO " + cell + " (line " + std::to_string(macro_line) +
                "): no END " + cell);
  throw Error(source + ": no MACRO " + cell);
}

CellSize read_lef_size(const std::string& lef_path, const std::string& cell) {
  return parse_lef_size(read_text_file(lef_path, "LEF file"), cell, lef_path);
}

}  // namespace ct
