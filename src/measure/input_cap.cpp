// ---------------------------------------------------------------------------
// input_cap.cpp - equivalent-capacitor search of every input pin
// ---------------------------------------------------------------------------
#include "measure/input_cap.h"

#include <filesystem>

#include <fmt/format.h>

#include "deck/input_cap_deck.h"
#include "deck/load_delay_deck.h"
#include "measure/bisection.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

EdgeCapacitanceRecord edge_record(const EdgeCapacitance& edge) {
  return {edge.capacitance_pf, edge.charge_capacitance_pf, edge.low_ff, edge.high_ff, edge.steps};
}

}  // namespace

void check_charge_agreement(const PinCapacitanceRecord& search) {
  for (const auto& [edge, record] : {std::pair<const char*, const EdgeCapacitanceRecord*>{"rise", &search.rise},
                                     std::pair<const char*, const EdgeCapacitanceRecord*>{"fall", &search.fall}}) {
    const double ratio = record->charge_capacitance_pf / record->capacitance_pf;
    if (!(ratio >= kChargeRatioLow && ratio <= kChargeRatioHigh))
      throw Error(fmt::format("input capacitance of pin {} {}: charge over swing {:.4f} fF against the search's "
                              "{:.4f} fF, a ratio of {:.3f} outside [{:.3f}, {:.3f}]",
                              search.pin, edge, 1000 * record->charge_capacitance_pf, 1000 * record->capacitance_pf,
                              ratio, kChargeRatioLow, kChargeRatioHigh));
  }
}

ArcState input_cap_state(const std::string& pin, const std::vector<ArcGroup>& groups) {
  // A flop's pin: the clock low and the data pin storing 0, unless it is the
  // pin searched, and every other input where the data pin is captured
  for (const ArcGroup& group : groups) {
    if (group.states.empty() || group.states.front().timing_type != "rising_edge") continue;
    const ArcState& clocked = group.states.front();
    ArcState state;
    state.related_pin = pin;
    state.output_pin = clocked.output_pin;
    SideLevels levels = {{clocked.clock_pin, false}, {clocked.data_pin, !clocked.data_level_for_one}};
    levels.insert(levels.end(), clocked.side.begin(), clocked.side.end());
    bool found = false;
    for (const auto& [side_pin, level] : levels) {
      if (side_pin == pin) {
        found = true;
        continue;
      }
      state.side.emplace_back(side_pin, level);
    }
    if (!found) throw Error("input capacitance: pin " + pin + " is no input of the flop that drives " + clocked.output_pin);
    return state;
  }
  for (const ArcGroup& group : groups)
    if (group.related_pin == pin && !group.states.empty()) return group.states.front();
  throw Error("input capacitance: pin " + pin + " drives no timing arc, so no state makes its output switch");
}

Session input_cap_session(const LoadDelayCell& cell, const std::string& pin, const std::vector<ArcGroup>& groups,
                          const std::string& template_text, const InputCapSettings& settings,
                          const std::string& session_name) {
  InputCapDeckInputs inputs;
  inputs.template_text = template_text;
  inputs.state = input_cap_state(pin, groups);
  inputs.cell = cell.cell;
  inputs.ports = cell.ports;
  for (const std::string& output : cell.outputs)
    if (output != inputs.state.output_pin) inputs.open_outputs.push_back(output);
  inputs.netlist_path = fs::absolute(cell.netlist_path).string();
  inputs.model_lib_path = fs::absolute(cell.model_lib_path).string();
  inputs.corner = cell.corner;
  inputs.header = cell.header;
  inputs.settings = settings;
  const bool flop = !groups.empty() && !groups.front().states.empty() && groups.front().states.front().sequential();
  inputs.side_note = flop ? "with the clock low unless it is the pin searched"
                          : "in which " + inputs.state.output_pin + " switches";

  Session session;
  session.name = session_name;
  session.run_folder =
      (fs::path(cell.run_root) / cell.netlist_kind / cell.corner.name / cell.cell / session_name).string();
  session.deck_text = write_input_cap_deck(inputs);
  session.expected_keys = input_cap_ct_keys();
  session.expected_lines = input_cap_ct_lines(settings);
  return session;
}

std::vector<PinCapacitanceRecord> measure_input_capacitance(const LoadDelayCell& cell,
                                                            const std::vector<std::string>& pins,
                                                            const std::vector<ArcGroup>& groups,
                                                            const std::string& template_path,
                                                            const InputCapSettings& settings, Cache& cache,
                                                            const RunOptions& options) {
  // Sessions, one per pin
  const std::string template_text = read_deck_template(template_path);
  std::vector<Session> sessions;
  for (const std::string& pin : pins) {
    Session session = input_cap_session(cell, pin, groups, template_text, settings, "input_cap_" + pin);
    session.check_records = [settings](const std::vector<CtRecord>& records) { read_input_cap(records, settings); };
    sessions.push_back(std::move(session));
  }

  // Run, then read each search; every failure is listed
  const std::vector<SessionResult> outcomes = run_sessions(sessions, options, &cache);
  std::vector<PinCapacitanceRecord> results;
  std::string failures;
  for (std::size_t index = 0; index < sessions.size(); ++index) {
    try {
      if (!outcomes[index].ok) throw Error(outcomes[index].failure);
      const InputCapacitance measured = read_input_cap(outcomes[index].records, settings);
      results.push_back({pins[index], input_cap_state(pins[index], groups).when(), edge_record(measured.rise),
                         edge_record(measured.fall), outcomes[index].key});
      check_charge_agreement(results.back());
    } catch (const std::exception& error) {
      failures += std::string("\n  ") + sessions[index].name + ": " + error.what();
    }
  }
  if (!failures.empty())
    throw Error("input capacitance of " + cell.cell + " at " + cell.corner.name + " failed:" + failures);
  return results;
}

}  // namespace ct
