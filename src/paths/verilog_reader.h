// ---------------------------------------------------------------------------
// verilog_reader.h - structural Verilog of the timed-path netlists
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace ct {

struct VerilogInstance {
  std::string cell;  // sky130_fd_sc_hd__a21oi_2
  std::string name;  // u1
  std::vector<std::pair<std::string, std::string>> connections;  // pin, net ("" when open), file order
  int line = 0;

  // Net on `pin`, "" for an open connection such as .COUT(); throws ct::Error
  // when the instance has no named connection to the pin
  const std::string& net_of(const std::string& pin) const;
};

struct VerilogModule {
  std::string name;
  std::vector<std::string> ports;  // header order
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> wires;
  std::vector<VerilogInstance> instances;  // file order
};

// One module of scalar input, output and wire declarations and cell
// instances with named connections. Anything outside that subset, and every
// naming fault, throws ct::Error "SOURCE:LINE: ...". Net and port names must
// also differ when case is ignored, because ngspice folds case.
VerilogModule parse_structural_verilog(const std::string& text, const std::string& source);

// Same from a file; a missing file throws ct::Error
VerilogModule read_structural_verilog(const std::string& path);

}  // namespace ct
