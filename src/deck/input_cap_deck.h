// ---------------------------------------------------------------------------
// input_cap_deck.h - writes the input-capacitance deck of one pin
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "core/types.h"
#include "spec/defaults.h"

namespace ct {

// Everything one input-capacitance deck is made of
struct InputCapDeckInputs {
  std::string template_text;              // decks/input_cap.sp
  ArcState state;                         // related_pin is measured, its side levels switch output_pin
  std::string cell;                       // subckt name
  std::vector<std::string> ports;         // subckt port order, from the netlist
  std::vector<std::string> open_outputs;  // the cell's outputs other than state.output_pin
  std::string netlist_path;
  std::string model_lib_path;
  Corner corner;                          // process is the .lib section
  LibertyHeader header;                   // input and slew thresholds, slew_derate_from_library
  InputCapSettings settings;
  std::string side_note;                  // why the side inputs are where they are; default: the output switches
};

// Least n with (high - low) / 2^n <= resolution. Throws ct::Error unless
// every argument is finite, resolution > 0 and low < high.
int bisection_steps(double low, double high, double resolution);

// Fill the template. Every output (state.output_pin and open_outputs) is
// left open. Throws ct::Error on a pin missing from the ports, a port with
// no role, a pin given two roles or twice, a threshold outside (0, 100) or
// with lower >= upper, a setting that is not positive, low_ff >= high_ff,
// or a placeholder left unfilled.
std::string write_input_cap_deck(const InputCapDeckInputs& inputs);

// CT-line keys of one bisection step: edge_rise, step, cap_ff, t_cell_ps,
// t_cap_ps, charge_ff, low_ff, high_ff
std::vector<std::string> input_cap_ct_keys();

// CT lines of one session: two edges of 2 + bisection_steps steps each
std::size_t input_cap_ct_lines(const InputCapSettings& settings);

}  // namespace ct
