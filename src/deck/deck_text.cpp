// ---------------------------------------------------------------------------
// deck_text.cpp - pieces every deck writer shares
// ---------------------------------------------------------------------------
#include "deck/deck_text.h"

#include <cmath>
#include <set>

#include <fmt/format.h>

namespace ct {

std::string spice_number(double value) { return fmt::format("{}", value); }

std::string spice_list(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : " ") + spice_number(value);
  return text;
}

void check_positive_values(const std::string& deck, const std::string& name, const std::vector<double>& values) {
  if (values.empty()) throw Error(fmt::format("{} deck: no {}", deck, name));
  for (double value : values)
    if (!(std::isfinite(value) && value > 0))
      throw Error(fmt::format("{} deck: {} value {} is not positive", deck, name, value));
}

void check_window_settings(const std::string& deck, const LoadDelaySettings& settings) {
  auto positive = [&](const char* name, double value) {
    if (!(std::isfinite(value) && value > 0))
      throw Error(fmt::format("{} deck: {} = {} is not positive", deck, name, value));
  };
  if (!(std::isfinite(settings.edge_start_ns) && settings.edge_start_ns >= 0))
    throw Error(fmt::format("{} deck: edge_start_ns = {} is negative", deck, settings.edge_start_ns));
  positive("half_period_base_ns", settings.half_period_base_ns);
  positive("half_period_per_slew", settings.half_period_per_slew);
  positive("half_period_ns_per_pf", settings.half_period_ns_per_pf);
  positive("max_step_per_slew", settings.max_step_per_slew);
  positive("max_step_ps", settings.max_step_ps);
  positive("settle_pct_of_vdd", settings.settle_pct_of_vdd);
  if (settings.max_window_doublings < 0 || settings.max_window_doublings > kMaxWindowDoublings)
    throw Error(fmt::format("{} deck: max_window_doublings = {} is outside [0, {}]", deck,
                            settings.max_window_doublings, kMaxWindowDoublings));
}

bool is_supply_port(const std::string& port) {
  return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

void check_thresholds(const std::string& deck, const LibertyHeader& header, bool with_output) {
  auto check_pct = [&](const char* name, double pct) {
    if (!(pct > 0 && pct < 100)) throw Error(fmt::format("{} deck: {} = {} is outside (0, 100)", deck, name, pct));
  };
  check_pct("input_threshold_pct_rise", header.input_threshold_pct_rise);
  check_pct("input_threshold_pct_fall", header.input_threshold_pct_fall);
  if (with_output) {
    check_pct("output_threshold_pct_rise", header.output_threshold_pct_rise);
    check_pct("output_threshold_pct_fall", header.output_threshold_pct_fall);
  }
  check_pct("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise);
  check_pct("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise);
  check_pct("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall);
  check_pct("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall);
  if (header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise ||
      header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall)
    throw Error(deck + " deck: slew lower threshold is not below the upper one");
  if (!(header.slew_derate_from_library > 0 && header.slew_derate_from_library <= 1))
    throw Error(fmt::format("{} deck: slew_derate_from_library = {} is outside (0, 1]", deck,
                            header.slew_derate_from_library));
}

PortSources port_sources(const std::string& deck, const std::string& cell, const std::vector<std::string>& ports,
                         double vdd_v, const SideLevels& side, const std::vector<std::string>& driven,
                         const std::vector<std::string>& open) {
  const std::string where = deck + " deck: ";
  std::set<std::string> driven_pins;
  for (const std::string& pin : driven)
    if (pin.empty() || is_supply_port(pin) || !driven_pins.insert(pin).second)
      throw Error(where + "pin " + pin + " must be one signal pin, given once");
  std::map<std::string, bool> side_level;
  for (const auto& [pin, level] : side) {
    if (driven_pins.count(pin) || is_supply_port(pin))
      throw Error(where + "side input " + pin + " is also a pin the deck drives or measures, or a supply");
    if (!side_level.emplace(pin, level).second) throw Error(where + "side input " + pin + " given twice");
  }
  std::set<std::string> open_outputs;
  for (const std::string& pin : open) {
    if (driven_pins.count(pin) || side_level.count(pin) || is_supply_port(pin))
      throw Error(where + "open output " + pin + " is also a pin the deck drives or measures, a side input or a supply");
    if (!open_outputs.insert(pin).second) throw Error(where + "open output " + pin + " given twice");
  }

  PortSources sources;
  std::set<std::string> seen;
  for (const std::string& port : ports) {
    if (!seen.insert(port).second) throw Error(where + "port " + port + " listed twice");
    if (driven_pins.count(port)) continue;
    if (open_outputs.count(port)) {
      sources.open += (sources.open.empty() ? "" : " ") + port;
      continue;
    }
    if (is_supply_port(port)) {
      const bool high = port == "VPWR" || port == "VPB";
      sources.supplies += fmt::format("V{} {} 0 {}\n", port, port, high ? spice_number(vdd_v) : "0");
      continue;
    }
    auto level = side_level.find(port);
    if (level == side_level.end())
      throw Error(where + "port " + port + " of " + cell +
                  " is neither a pin the deck drives or measures, a side input, an open output nor a supply");
    sources.sides += fmt::format("V{} {} 0 {}\n", port, port, level->second ? spice_number(vdd_v) : "0");
  }
  for (const std::string& pin : driven_pins)
    if (!seen.count(pin)) throw Error(where + "pin " + pin + " is not a port of " + cell);
  for (const auto& [pin, level] : side_level)
    if (!seen.count(pin)) throw Error(where + "side input " + pin + " is not a port of " + cell);
  for (const std::string& pin : open_outputs)
    if (!seen.count(pin)) throw Error(where + "open output " + pin + " is not a port of " + cell);
  return sources;
}

std::map<std::string, std::string> transient_fills(const LibertyHeader& header, const LoadDelaySettings& settings) {
  return {
      {"INPUT_THRESHOLD_PCT_RISE", spice_number(header.input_threshold_pct_rise)},
      {"INPUT_THRESHOLD_PCT_FALL", spice_number(header.input_threshold_pct_fall)},
      {"OUTPUT_THRESHOLD_PCT_RISE", spice_number(header.output_threshold_pct_rise)},
      {"OUTPUT_THRESHOLD_PCT_FALL", spice_number(header.output_threshold_pct_fall)},
      {"SLEW_LOWER_THRESHOLD_PCT_RISE", spice_number(header.slew_lower_threshold_pct_rise)},
      {"SLEW_UPPER_THRESHOLD_PCT_RISE", spice_number(header.slew_upper_threshold_pct_rise)},
      {"SLEW_LOWER_THRESHOLD_PCT_FALL", spice_number(header.slew_lower_threshold_pct_fall)},
      {"SLEW_UPPER_THRESHOLD_PCT_FALL", spice_number(header.slew_upper_threshold_pct_fall)},
      {"SLEW_DERATE_FROM_LIBRARY", spice_number(header.slew_derate_from_library)},
      {"EDGE_START_NS", spice_number(settings.edge_start_ns)},
      {"HALF_PERIOD_BASE_NS", spice_number(settings.half_period_base_ns)},
      {"HALF_PERIOD_PER_SLEW", spice_number(settings.half_period_per_slew)},
      {"HALF_PERIOD_NS_PER_PF", spice_number(settings.half_period_ns_per_pf)},
      {"MAX_STEP_PER_SLEW", spice_number(settings.max_step_per_slew)},
      {"MAX_STEP_PS", spice_number(settings.max_step_ps)},
      {"SETTLE_PCT_OF_VDD", spice_number(settings.settle_pct_of_vdd)},
      {"MAX_WINDOW_DOUBLINGS", spice_number(settings.max_window_doublings)},
  };
}

std::string fill_template(const std::string& deck, const std::string& text,
                          const std::map<std::string, std::string>& fills) {
  std::string filled;
  std::size_t at = 0;
  while (true) {
    const std::size_t open = text.find("{{", at);
    if (open == std::string::npos) break;
    const std::size_t close = text.find("}}", open);
    if (close == std::string::npos) throw Error(deck + " deck: unclosed {{ in the template");
    const std::string name = text.substr(open + 2, close - open - 2);
    auto fill = fills.find(name);
    if (fill == fills.end()) throw Error(deck + " deck: unknown placeholder {{" + name + "}} in the template");
    filled += text.substr(at, open - at);
    std::string value = fill->second;
    // Multi-line fills end in a newline the template line already has
    if (!value.empty() && value.back() == '\n' && text.compare(close + 2, 1, "\n") == 0) value.pop_back();
    filled += value;
    at = close + 2;
  }
  filled += text.substr(at);
  if (filled.find("}}") != std::string::npos) throw Error(deck + " deck: stray }} in the template");
  if (filled.find(".control") == std::string::npos) throw Error(deck + " deck: template has no .control block");
  return filled;
}

}  // namespace ct
