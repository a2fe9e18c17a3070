// ---------------------------------------------------------------------------
// deck_text.h - pieces every deck writer shares
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"
#include "spec/defaults.h"

namespace ct {

// Shortest text that reads back to the same double
std::string spice_number(double value);

// Values separated by spaces, for a foreach
std::string spice_list(const std::vector<double>& values);

bool is_supply_port(const std::string& port);

// A sweep axis that is empty or holds a value that is not positive throws
// ct::Error "DECK deck: ..."
void check_positive_values(const std::string& deck, const std::string& name, const std::vector<double>& values);

// Window and step settings of a transient deck: edge_start_ns not negative,
// every other figure positive, max_window_doublings in [0, kMaxWindowDoublings]
void check_window_settings(const std::string& deck, const LoadDelaySettings& settings);

// Input and slew thresholds in (0, 100) with lower below upper, and
// slew_derate_from_library in (0, 1]; with_output also checks the output
// thresholds. Throws ct::Error "DECK deck: ...".
void check_thresholds(const std::string& deck, const LibertyHeader& header, bool with_output);

// Sources of the instance's ports: supplies at vdd or 0, side inputs at their
// levels, none for the deck's own `driven` ports and for the `open` outputs,
// which are listed in port order. Throws ct::Error "DECK deck: ..." on a port
// with no role or listed twice, and on a driven pin, side input or open
// output that is no port or has a second role.
struct PortSources {
  std::string supplies;
  std::string sides;
  std::string open;
};
PortSources port_sources(const std::string& deck, const std::string& cell, const std::vector<std::string>& ports,
                         double vdd_v, const SideLevels& side, const std::vector<std::string>& driven,
                         const std::vector<std::string>& open);

// Fills of the header's thresholds and slew_derate_from_library and of the
// window settings, which every transient deck names alike
// ({{INPUT_THRESHOLD_PCT_RISE}} ... {{MAX_WINDOW_DOUBLINGS}})
std::map<std::string, std::string> transient_fills(const LibertyHeader& header, const LoadDelaySettings& settings);

// Every {{NAME}} of the template replaced; a name with no fill, an unclosed
// or stray brace pair, or no .control block throws
std::string fill_template(const std::string& deck, const std::string& text,
                          const std::map<std::string, std::string>& fills);

}  // namespace ct
