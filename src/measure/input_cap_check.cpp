// ---------------------------------------------------------------------------
// input_cap_check.cpp - judge of a written input capacitance
// ---------------------------------------------------------------------------
#include "measure/input_cap_check.h"

#include <fmt/format.h>

#include "db/database.h"

namespace ct {

namespace {

const char* edge_name(bool rising) { return rising ? "rise" : "fall"; }

double record_value(const CtRecord& record, const std::string& key, const std::string& pin, bool rising) {
  const auto found = record.find(key);
  if (found == record.end()) throw Error(fmt::format("{} {}: a step has no {}", pin, edge_name(rising), key));
  return found->second;
}

}  // namespace

void check_tolerance_pct(double tolerance_pct) {
  if (!(tolerance_pct > 0 && tolerance_pct < 50))
    throw Error(fmt::format("--tolerance-pct {} lies outside (0, 50)", tolerance_pct));
}

PinModel written_input_pin(const std::string& database, const std::string& pin) {
  const CellRecord record = read_database(database);
  for (const PinModel& model_pin : record.model.pins)
    if (model_pin.name == pin && model_pin.direction == "input") return model_pin;
  throw Error(database + " has no input pin " + pin);
}

CapacitorWindow capacitor_window(const std::string& pin, bool rising, double written_pf, double tolerance_pct) {
  check_tolerance_pct(tolerance_pct);
  if (!(written_pf > 0))
    throw Error(fmt::format("pin {} has no {}_capacitance in the database", pin, edge_name(rising)));
  return {1000 * written_pf * (1 - tolerance_pct / 100), 1000 * written_pf * (1 + tolerance_pct / 100)};
}

EdgeTimes window_edge_times(const std::vector<CtRecord>& records, const std::string& pin, bool rising) {
  const CtRecord* low = nullptr;
  const CtRecord* high = nullptr;
  std::size_t steps = 0;
  for (const CtRecord& record : records) {
    if ((record_value(record, "edge_rise", pin, rising) != 0) != rising) continue;
    ++steps;
    const double step = record_value(record, "step", pin, rising);
    if (step == 0) low = &record;
    if (step == 1) high = &record;
  }
  if (steps != 2 || !low || !high)
    throw Error(fmt::format("{} {}: {} steps where 2 were run", pin, edge_name(rising), steps));

  return {record_value(*low, "t_cell_ps", pin, rising), record_value(*low, "t_cap_ps", pin, rising),
          record_value(*high, "t_cap_ps", pin, rising)};
}

void judge_input_cap_edge(const std::string& pin, bool rising, const CapacitorWindow& window, const EdgeTimes& times,
                          double tolerance_pct, std::ostream& out) {
  const char* edge = edge_name(rising);
  const std::string figures = fmt::format(
      "pin {} {}: the cell's 50% time {:.3f} ps, an ideal {:.4f} fF gives {:.3f} ps and {:.4f} fF gives {:.3f} ps",
      pin, edge, times.cell_ps, window.low_ff, times.low_ps, window.high_ff, times.high_ps);
  out << "celltiming measure: " << figures << "\n";
  if (!(times.low_ps <= times.cell_ps && times.cell_ps <= times.high_ps))
    throw Error(figures + ", so the written " + edge + "_capacitance does not reproduce the pin's edge within " +
                fmt::format("{}%", tolerance_pct));
}

}  // namespace ct
