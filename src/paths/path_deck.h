// ---------------------------------------------------------------------------
// path_deck.h - writes the chained-netlist deck of a timed path
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"
#include "logic/sequential_arcs.h"
#include "paths/timed_path.h"
#include "spec/defaults.h"

namespace ct {

struct PathDeckInputs {
  std::string template_text;  // decks/path.sp, or clock_path.sp or clear_path.sp on a flop launch
  TimedPath path;
  std::string kind;           // rc, plain: names the netlists in the title
  std::map<std::string, std::string> netlist_paths;            // cell -> subckt file
  std::map<std::string, std::vector<std::string>> cell_ports;  // cell -> subckt port order
  std::string model_lib_path;
  Corner corner;
  LibertyHeader header;
  std::vector<double> slews_ns;  // input_net_transition of the start port
  std::vector<double> loads_pf;  // load on the end port, or beside the end pin on its net
  LoadDelaySettings settings;
};

// CT-line keys: slew_ns, load_pf, on_EDGE_N_ns for each point N (from 1,
// path order) and each launch edge, half_period_ns, window_doublings
std::vector<std::string> path_ct_keys(const TimedPath& path);

// Fill the template. Throws ct::Error on a cell with no netlist or port
// list, a subckt port that the instance neither connects nor can leave open
// (an input), a threshold or window setting out of range, an empty or
// non-positive sweep, a placeholder left unfilled, or a path launched by a flop.
std::string write_path_deck(const PathDeckInputs& inputs);

// decks/clock_path.sp filled for a path launched by a flop's clock, with
// the pulses of the clock-to-Q deck. Throws ct::Error on pulses that
// check_clock_pulses refuses, a path with no launching flop's clock, and
// everything write_path_deck refuses.
std::string write_clock_path_deck(const PathDeckInputs& inputs, const std::vector<ClockPulse>& pulses);

// decks/clear_path.sp filled for a path launched by a flop's clear: one
// pulse stores IQ = 1, then the clear is asserted. Throws ct::Error on a path
// with no launching flop's clear, and on everything write_path_deck refuses.
std::string write_clear_path_deck(const PathDeckInputs& inputs);

}  // namespace ct
