// ---------------------------------------------------------------------------
// path_deck.h - writes the chained-netlist deck of a timed path
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"
#include "paths/timed_path.h"
#include "spec/defaults.h"

namespace ct {

struct PathDeckInputs {
  std::string template_text;  // decks/path.sp
  TimedPath path;
  std::string kind;           // rc, plain: names the netlists in the title
  std::map<std::string, std::string> netlist_paths;            // cell -> subckt file
  std::map<std::string, std::vector<std::string>> cell_ports;  // cell -> subckt port order
  std::string model_lib_path;
  Corner corner;
  LibertyHeader header;
  std::vector<double> slews_ns;  // input_net_transition of the start port
  std::vector<double> loads_pf;  // load on the end port
  LoadDelaySettings settings;
};

// CT-line keys: slew_ns, load_pf, on_rise_N_ns and on_fall_N_ns for each
// point N (from 1, path order), half_period_ns, window_doublings
std::vector<std::string> path_ct_keys(const TimedPath& path);

// Fill the template. Throws ct::Error on a cell with no netlist or port
// list, a subckt port that the instance neither connects nor can leave open
// (an input), a threshold or window setting out of range, an empty or
// non-positive sweep, or a placeholder left unfilled.
std::string write_path_deck(const PathDeckInputs& inputs);

}  // namespace ct
