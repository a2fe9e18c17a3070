// ---------------------------------------------------------------------------
// printer.cpp - Liberty syntax tree as text
// ---------------------------------------------------------------------------
#include "liberty/printer.h"

#include <fstream>
#include <sstream>

#include "core/types.h"

namespace ct {

namespace {

void print_value(std::ostream& out, const LibertyValue& value) {
  if (value.quoted)
    out << '"' << value.text << '"';
  else
    out << value.text;
}

void print_group(std::ostream& out, const LibertyGroup& group, int depth) {
  std::string indent(2 * depth, ' ');
  out << indent << group.type << " (";
  for (std::size_t i = 0; i < group.args.size(); ++i) {
    if (i) out << ", ";
    print_value(out, group.args[i]);
  }
  out << ") {\n";
  std::string inner(2 * depth + 2, ' ');
  for (const auto& attribute : group.attributes) {
    out << inner << attribute.name;
    if (!attribute.complex) {
      out << " : ";
      print_value(out, attribute.values.front());
      out << ";\n";
      continue;
    }
    // Table rows one a line, joined by backslash continuations
    out << " (";
    std::string row_indent(inner.size() + attribute.name.size() + 2, ' ');
    bool one_a_line = attribute.name == "values" && attribute.values.size() > 1;
    for (std::size_t i = 0; i < attribute.values.size(); ++i) {
      if (i) out << (one_a_line ? ", \\\n" + row_indent : std::string(", "));
      print_value(out, attribute.values[i]);
    }
    out << ");\n";
  }
  for (const auto& child : group.groups) print_group(out, child, depth + 1);
  out << indent << "}\n";
}

}  // namespace

void print_liberty_group(std::ostream& out, const LibertyGroup& group) {
  print_group(out, group, 0);
}

void print_liberty(std::ostream& out, const LibertyGroup& library, const std::string& provenance) {
  if (provenance.find("*/") != std::string::npos)
    throw Error("provenance text would close the Liberty comment: " + provenance);
  out << "/*\n * Written by celltiming.\n";
  std::istringstream lines(provenance);
  for (std::string line; std::getline(lines, line);) out << " * " << line << "\n";
  out << " */\n";
  print_group(out, library, 0);
}

void write_liberty_file(const std::string& path, const LibertyGroup& library,
                        const std::string& provenance) {
  std::ostringstream text;
  print_liberty(text, library, provenance);
  std::ofstream out(path, std::ios::binary);
  if (!out) throw Error("cannot write Liberty file " + path);
  out << text.str();
  out.close();
  if (!out) throw Error("cannot write Liberty file " + path);
}

}  // namespace ct
