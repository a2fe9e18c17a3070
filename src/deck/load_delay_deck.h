// ---------------------------------------------------------------------------
// load_delay_deck.h - writes the load-delay deck of one arc state
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"
#include "spec/defaults.h"

namespace ct {

// Everything one load-delay deck is made of
struct LoadDelayDeckInputs {
  std::string template_text;          // decks/load_delay.sp
  ArcState state;                     // related pin, output pin, sense, side levels
  std::string cell;                   // subckt name
  std::vector<std::string> ports;     // subckt port order, from the netlist
  std::vector<std::string> open_outputs;  // the cell's other outputs, left unloaded
  std::string netlist_path;
  std::string model_lib_path;         // libs.tech/combined/sky130.lib.spice
  Corner corner;                      // process is the .lib section
  LibertyHeader header;               // thresholds and slew_derate_from_library
  std::vector<double> slews_ns;       // index_1
  std::vector<double> loads_pf;       // index_2
  LoadDelaySettings settings;
};

// Table names the deck measures for a state, in CT-line order:
// {delay on input rise, transition on input rise, delay on input fall,
// transition on input fall}; negative_unate gives cell_fall first. A flop's
// rising_edge or clear state gives the flop deck's tables.
std::vector<std::string> load_delay_table_names(const ArcState& state);

// CT-line keys of one point: slew_ns, load_pf, "<table>_ns" per table, and
// the window used (half_period_ns, window_doublings)
std::vector<std::string> load_delay_ct_keys(const ArcState& state);

// Fill the template. Throws ct::Error on a non_unate state, a pin missing
// from the ports, a port that is neither related, output, side input, open
// output nor VPWR/VPB/VGND/VNB, an open output that is no port or is the
// measured output or a side input, a threshold outside (0, 100) or with
// lower >= upper, a setting out of range, an empty or non-positive grid, or
// a placeholder left unfilled.
std::string write_load_delay_deck(const LoadDelayDeckInputs& inputs);

// What every deck of one cell and one state shares: the checks of the
// header, window, grid, corner and files, the port sources with `driven`
// left to the deck, the instance line, and the fills of the cell, state,
// corner, thresholds, window and sweep. Throws as write_load_delay_deck does.
std::map<std::string, std::string> cell_deck_fills(const std::string& deck, const LoadDelayDeckInputs& inputs,
                                                   const std::vector<std::string>& driven);

// Template file as text; throws ct::Error when it cannot be read
std::string read_deck_template(const std::string& path);

}  // namespace ct
