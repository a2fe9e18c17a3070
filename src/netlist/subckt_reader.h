// ---------------------------------------------------------------------------
// subckt_reader.h - one .subckt of a SPICE file
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ct {

struct Subckt {
  std::string name;
  std::vector<std::string> ports;  // in .subckt order
  std::vector<std::string> lines;  // body, '+' continuations joined, comments dropped
  std::string source;              // file (or label) it was read from
  double length_unit_um = 1;       // .option scale of the file; the kit models' own 1u when absent
};

// Element lines of a subckt by kind. A transistor is an X or M line whose
// model is a sky130_fd_pr fet; any other element (X, M, D, ...) is other.
struct DeviceCount {
  int transistors = 0;
  int resistors = 0;
  int capacitors = 0;
  int others = 0;
};

// Read subckt `name` from a SPICE file; throws ct::Error when the file is
// missing, the subckt is absent, its .subckt line is garbled or it has no .ends.
Subckt read_subckt(const std::string& path, const std::string& name);

// Same from text; `source` names it in messages
Subckt parse_subckt(const std::string& text, const std::string& name, const std::string& source);

DeviceCount count_devices(const Subckt& subckt);

// A transistor line's model and sizes
struct Transistor {
  std::string model;      // lower case
  double width_um = 0;    // w
  double length_um = 0;   // l
  double multiplier = 1;  // m
  double fingers = 1;     // nf
};

// The lines count_devices counts as transistors, in file order. Throws
// ct::Error on a transistor without w= or l=, a parameter given twice, or a
// w, l, m or nf that is not a positive SPICE number.
std::vector<Transistor> read_transistors(const Subckt& subckt);

// A SPICE number with its scale suffix (650000u, 1e+06u, 0.65, 2meg, 5mil);
// throws ct::Error naming `context` on anything else.
double spice_number(const std::string& word, const std::string& context);

// The model of an X or M line ("" when the line is not one)
std::string instance_model(const std::string& line);

// ".subckt NAME PORTS", the body lines, ".ends"
std::string subckt_text(const Subckt& subckt);

}  // namespace ct
