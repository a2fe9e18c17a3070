// ---------------------------------------------------------------------------
// constraint_deck.cpp - writes the setup and hold decks of a flop pin
// ---------------------------------------------------------------------------
#include "deck/constraint_deck.h"

#include <cmath>
#include <map>

#include <fmt/format.h>

#include "deck/deck_text.h"
#include "logic/sequential_arcs.h"

namespace ct {

namespace {

// Bracket indices run to 2^steps, which the deck's echo prints exactly up to 2^19
constexpr int kMaxDeckSteps = 19;

const char* edge_of(bool rises) { return rises ? "rise" : "fall"; }
std::string level_v(bool level, double vdd_v) { return level ? spice_number(vdd_v) : "0"; }

bool is_hold(const std::string& deck, const std::string& timing_type) {
  if (timing_type == "setup_rising") return false;
  if (timing_type == "hold_rising") return true;
  throw Error(deck + " deck: timing_type " + timing_type + " is neither setup_rising nor hold_rising");
}

void check_search(const std::string& deck, const ConstraintDeckSearch& search) {
  const bool finite = std::isfinite(search.window_low_ns) && std::isfinite(search.window_high_ns) &&
                      std::isfinite(search.pushout_pct) && std::isfinite(search.q_load_pf);
  if (!finite) throw Error(deck + " deck: a search setting is not finite");
  if (!(search.window_high_ns > 0))
    throw Error(fmt::format("{} deck: window_high_ns = {} is not positive", deck, search.window_high_ns));
  if (!(search.window_low_ns < search.window_high_ns))
    throw Error(fmt::format("{} deck: window_low_ns = {} is not below window_high_ns {}", deck, search.window_low_ns,
                            search.window_high_ns));
  if (search.max_window_widenings < 0 || search.max_window_widenings > kMaxWindowWidenings)
    throw Error(fmt::format("{} deck: max_window_widenings = {} is not in [0, {}]", deck, search.max_window_widenings,
                            kMaxWindowWidenings));
  if (search.max_reference_moves < 0 || search.max_reference_moves > kMaxReferenceMoves)
    throw Error(fmt::format("{} deck: max_reference_moves = {} is not in [0, {}]", deck, search.max_reference_moves,
                            kMaxReferenceMoves));
  if (search.bisection_steps < 1 || search.bisection_steps + search.max_window_widenings > kMaxDeckSteps)
    throw Error(fmt::format("{} deck: bisection_steps = {} and {} widenings are not in [1, {}] steps", deck,
                            search.bisection_steps, search.max_window_widenings, kMaxDeckSteps));
  if (!(std::isfinite(search.bracket_half_ns) && search.bracket_half_ns > 0))
    throw Error(fmt::format("{} deck: bracket_half_ns = {} is not positive", deck, search.bracket_half_ns));
  if (search.bracket_steps < 1 || search.bracket_steps + search.max_window_widenings > kMaxDeckSteps)
    throw Error(fmt::format("{} deck: bracket_steps = {} and {} widenings are not in [1, {}] steps", deck,
                            search.bracket_steps, search.max_window_widenings, kMaxDeckSteps));
  if (!(search.pushout_pct > 0)) throw Error(fmt::format("{} deck: pushout_pct = {} is not positive", deck, search.pushout_pct));
  if (!(search.q_load_pf > 0)) throw Error(fmt::format("{} deck: q_load_pf = {} is not positive", deck, search.q_load_pf));
}

void check_point(const std::string& deck, const ConstraintDeckPoint& point) {
  if (!(point.clock_slew_ns > 0 && point.data_slew_ns > 0 && std::isfinite(point.clock_slew_ns) &&
        std::isfinite(point.data_slew_ns)))
    throw Error(fmt::format("{} deck: point ({}, {}) ns has a slew that is not positive", deck, point.clock_slew_ns,
                            point.data_slew_ns));
}

// Everything both constraint decks share: the cell, the levels, the search
std::map<std::string, std::string> constraint_fills(const std::string& deck, const ConstraintDeckInputs& inputs) {
  const ArcState& state = inputs.cell.state;
  if (state.timing_type != "rising_edge" || state.clock_pin.empty() || state.data_pin.empty() ||
      state.related_pin != state.clock_pin)
    throw Error(deck + " deck: state " + state.related_pin + " -> " + state.output_pin +
                " is no rising_edge state of a clock and data pin");
  const bool hold = is_hold(deck, inputs.timing_type);
  check_search(deck, inputs.search);

  // The sweep axes of the shared fills stand for the clock slew and the Q load
  LoadDelayDeckInputs cell = inputs.cell;
  cell.slews_ns = {1};
  cell.loads_pf = {inputs.search.q_load_pf};
  std::map<std::string, std::string> fills =
      cell_deck_fills(deck, cell, {state.clock_pin, state.data_pin, state.output_pin});

  const double vdd_v = inputs.cell.corner.vdd_v;
  const ConstraintLevels levels = constraint_levels(state, inputs.timing_type, inputs.data_rises);
  fills["CONSTRAINT"] = inputs.timing_type;
  fills["CLOCK"] = state.clock_pin;
  fills["DATA"] = state.data_pin;
  fills["DATA_EDGE"] = edge_of(inputs.data_rises);
  fills["PREPARE_EDGE"] = edge_of(!inputs.data_rises);
  fills["IS_HOLD"] = hold ? "1" : "0";
  fills["STORED_IQ"] = levels.iq_captured ? "0" : "1";
  fills["CAPTURED_IQ"] = levels.iq_captured ? "1" : "0";
  fills["DATA_STORED_V"] = level_v(!levels.data_captured, vdd_v);
  fills["DATA_CAPTURED_V"] = level_v(levels.data_captured, vdd_v);
  fills["Q_STORED_V"] = level_v(!levels.q_captured, vdd_v);
  fills["Q_CAPTURED_V"] = level_v(levels.q_captured, vdd_v);
  fills["Q_EDGE"] = edge_of(levels.q_captured);
  fills["WINDOW_LOW_NS"] = spice_number(inputs.search.window_low_ns);
  fills["WINDOW_HIGH_NS"] = spice_number(inputs.search.window_high_ns);
  fills["BISECTION_STEPS"] = std::to_string(inputs.search.bisection_steps);
  fills["PUSHOUT_PCT"] = spice_number(inputs.search.pushout_pct);
  fills["Q_LOAD_PF"] = spice_number(inputs.search.q_load_pf);
  fills["MAX_WINDOW_WIDENINGS"] = std::to_string(inputs.search.max_window_widenings);
  fills["MAX_REFERENCE_MOVES"] = std::to_string(inputs.search.max_reference_moves);
  fills["FIRST_PUSHOUT"] = inputs.search.first_pushout ? "1" : "0";
  fills["BRACKET_HALF_NS"] = spice_number(inputs.search.bracket_half_ns);
  fills["BRACKET_STEPS"] = std::to_string(inputs.search.bracket_steps);
  return fills;
}

// "let NAME[0] = V0" lines, a vector at a time
std::string vector_entries(const std::vector<std::pair<std::string, std::vector<double>>>& vectors) {
  std::string text;
  for (const auto& [name, values] : vectors)
    for (std::size_t index = 0; index < values.size(); ++index)
      text += fmt::format("let {}[{}] = {}\n", name, index, spice_number(values[index]));
  return text;
}

std::string index_list(std::size_t count) {
  std::string text;
  for (std::size_t index = 0; index < count; ++index) text += (index ? " " : "") + std::to_string(index);
  return text;
}

}  // namespace

ConstraintDeckPoint deck_point(double clock_slew_ns, double data_slew_ns, SecondSearch second) {
  ConstraintDeckPoint point;
  point.clock_slew_ns = clock_slew_ns;
  point.data_slew_ns = data_slew_ns;
  point.second = second;
  return point;
}

ConstraintLevels constraint_levels(const ArcState& state, const std::string& timing_type, bool data_rises) {
  ConstraintLevels levels;
  levels.data_captured = is_hold("constraint", timing_type) ? !data_rises : data_rises;
  levels.iq_captured = levels.data_captured == state.data_level_for_one;
  levels.q_captured = output_level(state, levels.iq_captured);
  return levels;
}

std::string write_constraint_deck(const ConstraintDeckInputs& inputs, const std::vector<ConstraintDeckPoint>& points) {
  std::map<std::string, std::string> fills = constraint_fills("constraint", inputs);
  if (points.empty()) throw Error("constraint deck: no point to search");
  std::vector<double> clock_slews, data_slews, second, first_points, first_centres, second_points, second_centres;

  // Centres in the deck's code: an earlier point, -1 the full window, -2
  // this point's first result, -3 a value
  auto centre_code = [&](const SearchCentre& centre, std::size_t index, bool first, std::vector<double>& codes,
                         std::vector<double>& values) {
    const std::string where = fmt::format("constraint deck: point {} {} search", index, first ? "first" : "second");
    double code = -1, value = 0;
    switch (centre.kind) {
      case SearchCentre::Kind::full_window:
        break;
      case SearchCentre::Kind::point_result:
        if (centre.point < 0 || static_cast<std::size_t>(centre.point) >= index)
          throw Error(fmt::format("{}: centred on point {}, which is no earlier point", where, centre.point));
        if (!first && points[centre.point].second == SecondSearch::none)
          throw Error(fmt::format("{}: centred on point {}, which runs no second search", where, centre.point));
        code = centre.point;
        break;
      case SearchCentre::Kind::first_result:
        if (first) throw Error(where + ": centred on its own result");
        code = -2;
        break;
      case SearchCentre::Kind::value:
        if (!std::isfinite(centre.value_ns)) throw Error(where + ": centre is not finite");
        code = -3;
        value = centre.value_ns;
        break;
    }
    codes.push_back(code);
    values.push_back(value);
  };
  for (std::size_t index = 0; index < points.size(); ++index) {
    const ConstraintDeckPoint& point = points[index];
    check_point("constraint", point);
    clock_slews.push_back(point.clock_slew_ns);
    data_slews.push_back(point.data_slew_ns);
    second.push_back(point.second == SecondSearch::none ? 0 : point.second == SecondSearch::full ? 1 : 2);
    centre_code(point.first_centre, index, true, first_points, first_centres);
    centre_code(point.second_centre, index, false, second_points, second_centres);
  }
  fills["POINT_SLOTS"] = std::to_string(points.size() + 1);
  fills["POINT_VALUES"] = vector_entries({{"clock_slews_ns", clock_slews},
                                          {"data_slews_ns", data_slews},
                                          {"second_searches", second},
                                          {"first_centre_points", first_points},
                                          {"first_centres_ns", first_centres},
                                          {"second_centre_points", second_points},
                                          {"second_centres_ns", second_centres}});
  fills["POINTS"] = index_list(points.size());
  return fill_template("constraint", inputs.cell.template_text, fills);
}

std::string write_constraint_direct_deck(const ConstraintDeckInputs& inputs, const ConstraintDeckPoint& point,
                                         int window_doublings,
                                         const std::vector<std::pair<double, double>>& runs) {
  std::map<std::string, std::string> fills = constraint_fills("constraint_direct", inputs);
  check_point("constraint_direct", point);
  if (window_doublings < 0 || window_doublings > kMaxWindowDoublings)
    throw Error(fmt::format("constraint_direct deck: window_doublings = {} is not in [0, {}]", window_doublings,
                            kMaxWindowDoublings));
  if (runs.empty()) throw Error("constraint_direct deck: no run");
  std::vector<double> offsets, loads;
  for (const auto& [offset_ns, load_pf] : runs) {
    if (!std::isfinite(offset_ns) || !std::isfinite(load_pf) || load_pf < 0)
      throw Error(fmt::format("constraint_direct deck: run at {} ns and {} pF is out of range", offset_ns, load_pf));
    offsets.push_back(offset_ns);
    loads.push_back(load_pf);
  }
  fills["CLOCK_SLEW_NS"] = spice_number(point.clock_slew_ns);
  fills["DATA_SLEW_NS"] = spice_number(point.data_slew_ns);
  fills["WINDOW_DOUBLINGS"] = std::to_string(window_doublings);
  fills["RUN_SLOTS"] = std::to_string(runs.size() + 1);
  fills["RUN_VALUES"] = vector_entries({{"run_offsets_ns", offsets}, {"run_loads_pf", loads}});
  fills["RUNS"] = index_list(runs.size());
  return fill_template("constraint_direct", inputs.cell.template_text, fills);
}

}  // namespace ct
