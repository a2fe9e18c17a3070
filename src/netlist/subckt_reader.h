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

// The model of an X or M line ("" when the line is not one)
std::string instance_model(const std::string& line);

// ".subckt NAME PORTS", the body lines, ".ends"
std::string subckt_text(const Subckt& subckt);

}  // namespace ct
