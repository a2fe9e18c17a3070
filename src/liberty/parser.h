// ---------------------------------------------------------------------------
// parser.h - generic Liberty syntax tree and parser
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace ct {

// One attribute value or group argument, as written
struct LibertyValue {
  std::string text;
  bool quoted = false;
};

// Simple `name : value ;` or complex `name (a, b) ;` attribute
struct LibertyAttribute {
  std::string name;
  std::vector<LibertyValue> values;  // one value when simple
  bool complex = false;
  int line = 0;
};

// Group `type (args) { ... }`; attributes and subgroups keep file order
struct LibertyGroup {
  std::string type;
  std::vector<LibertyValue> args;
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  int line = 0;

  std::string name() const;  // first argument, "" when none
  const LibertyAttribute* find_attribute(std::string_view name) const;
  const LibertyGroup* find_group(std::string_view type, std::string_view name) const;
  std::vector<const LibertyGroup*> find_groups(std::string_view type) const;
};

// Parse the one top-level group of a Liberty text; source names it in errors.
// Throws ct::Error "source:line: message" on garbled or truncated input.
LibertyGroup parse_liberty(std::string_view text, const std::string& source);
LibertyGroup read_liberty_file(const std::string& path);

// Numbers of a value: "0.01, 0.02" -> {0.01, 0.02}; throws on a bad number
double liberty_number(const LibertyValue& value, const std::string& source, int line);
std::vector<double> liberty_number_list(const LibertyValue& value, const std::string& source,
                                        int line);

}  // namespace ct
