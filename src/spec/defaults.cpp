// ---------------------------------------------------------------------------
// defaults.cpp - reader of spec/defaults.toml
// ---------------------------------------------------------------------------
#include "spec/defaults.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <optional>

#include <fmt/format.h>

#include "core/types.h"
#include "deck/input_cap_deck.h"
#include "spec/toml_input.h"

namespace ct {

namespace fs = std::filesystem;

std::string KitSettings::kit_path() const { return (fs::path(pdk_root) / pdk).string(); }

std::string KitSettings::library_path() const {
  return (fs::path(kit_path()) / "libs.ref" / library).string();
}

std::string KitSettings::liberty_path(const std::string& corner_name) const {
  return (fs::path(library_path()) / "lib" / (library + "__" + corner_name + ".lib")).string();
}

std::string KitSettings::model_lib_path() const {
  fs::path model(model_lib);
  return model.is_absolute() ? model.string() : (fs::path(kit_path()) / model).string();
}

std::string KitSettings::magicrc_path() const {
  return (fs::path(kit_path()) / "libs.tech" / "magic" / (pdk + ".magicrc")).string();
}

namespace {

// $NAME and ${NAME} from the environment
std::string expand_environment(SpecTable& table, const std::string& key) {
  std::string text = table.string(key);
  std::string expanded;
  for (std::size_t i = 0; i < text.size();) {
    if (text[i] != '$') {
      expanded += text[i++];
      continue;
    }
    bool braced = i + 1 < text.size() && text[i + 1] == '{';
    std::size_t start = i + (braced ? 2 : 1), end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    if (end == start || (braced && (end >= text.size() || text[end] != '}')))
      table.fail_key(key, "malformed variable in \"" + text + "\"");
    std::string name = text.substr(start, end - start);
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) table.fail_key(key, "$" + name + " is not set in the environment");
    expanded += value;
    i = end + (braced ? 1 : 0);
  }
  return expanded;
}

KitSettings read_kit(SpecTable table) {
  KitSettings kit;
  kit.pdk_root = expand_environment(table, "pdk_root");
  kit.pdk = expand_environment(table, "pdk");
  kit.library = expand_environment(table, "library");
  kit.model_lib = expand_environment(table, "model_lib");
  table.finish();
  if (!fs::is_directory(kit.pdk_root))
    table.fail_key("pdk_root", "PDK root " + kit.pdk_root + " is not a folder");
  if (!fs::is_directory(kit.kit_path()))
    table.fail_key("pdk", "kit " + kit.pdk + " not found: no folder " + kit.kit_path());
  if (!fs::is_directory(kit.library_path()))
    table.fail_key("library", "library " + kit.library + " not found: no folder " + kit.library_path());
  if (!fs::is_regular_file(kit.model_lib_path()))
    table.fail_key("model_lib", "no model library file " + kit.model_lib_path());
  return kit;
}

SimulatorSettings read_simulator(SpecTable table) {
  SimulatorSettings simulator;
  simulator.command = expand_environment(table, "command");
  table.finish();
  if (simulator.command.empty()) table.fail_key("command", "empty command");
  return simulator;
}

// Range check of one setting
double bounded(SpecTable& table, const std::string& key, double low, bool low_inclusive, double high,
               bool high_inclusive) {
  double value = table.number(key);
  bool above_low = low_inclusive ? value >= low : value > low;
  bool below_high = high_inclusive ? value <= high : value < high;
  if (!above_low || !below_high)
    table.fail_key(key, fmt::format("must lie in {}{}, {}{}, got {}", low_inclusive ? "[" : "(", low, high,
                                    high_inclusive ? "]" : ")", value));
  return value;
}

LoadDelaySettings read_load_delay_table(SpecTable table) {
  constexpr double none = HUGE_VAL;
  LoadDelaySettings settings;
  settings.edge_start_ns = bounded(table, "edge_start_ns", 0, false, none, false);
  settings.half_period_base_ns = bounded(table, "half_period_base_ns", 0, false, none, false);
  // Both window factors must add time: the deck writer refuses a zero
  settings.half_period_per_slew = bounded(table, "half_period_per_slew", 0, false, none, false);
  settings.half_period_ns_per_pf = bounded(table, "half_period_ns_per_pf", 0, false, none, false);
  settings.max_step_per_slew = bounded(table, "max_step_per_slew", 0, false, 1, true);
  settings.max_step_ps = bounded(table, "max_step_ps", 0, false, none, false);
  // Past 50 % a "settled" output could still sit on the far side of the
  // delay threshold.
  settings.settle_pct_of_vdd = bounded(table, "settle_pct_of_vdd", 0, false, 50, false);
  const double doublings = bounded(table, "max_window_doublings", 0, true, kMaxWindowDoublings, true);
  if (doublings != std::floor(doublings)) table.fail_key("max_window_doublings", "must be a whole number");
  settings.max_window_doublings = static_cast<int>(doublings);
  table.finish();
  return settings;
}

// The bounds are the specification's and may only be tightened here
RefineSettings read_refine(SpecTable table) {
  RefineSettings settings;
  settings.bound_pct = bounded(table, "bound_pct", 0, false, 5, true);
  settings.bound_ps = bounded(table, "bound_ps", 0, false, 2, true);
  settings.share_of_bound = bounded(table, "share_of_bound", 0, false, 1, true);
  const double rounds = bounded(table, "max_rounds", 0, true, 10, true);
  if (rounds != std::floor(rounds)) table.fail_key("max_rounds", "must be a whole number");
  settings.max_rounds = static_cast<int>(rounds);
  const double seed = bounded(table, "unseen_seed", 0, true, 2147483647, true);
  if (seed != std::floor(seed)) table.fail_key("unseen_seed", "must be a whole number");
  settings.unseen_seed = static_cast<int>(seed);
  const double unseen_rounds = bounded(table, "max_unseen_rounds", 0, true, 10, true);
  if (unseen_rounds != std::floor(unseen_rounds)) table.fail_key("max_unseen_rounds", "must be a whole number");
  settings.max_unseen_rounds = static_cast<int>(unseen_rounds);
  table.finish();
  return settings;
}

InputCapSettings read_input_cap(SpecTable table) {
  constexpr double none = HUGE_VAL;
  InputCapSettings settings;
  settings.slew_ns = bounded(table, "slew_ns", 0, false, none, false);
  settings.source_resistance_ohm = bounded(table, "source_resistance_ohm", 0, false, none, false);
  settings.low_ff = bounded(table, "low_ff", 0, false, none, false);
  settings.high_ff = bounded(table, "high_ff", 0, false, none, false);
  settings.resolution_ff = bounded(table, "resolution_ff", 0, false, none, false);
  if (!(settings.low_ff < settings.high_ff)) table.fail_key("high_ff", "must lie above low_ff");
  if (!(settings.resolution_ff < settings.high_ff - settings.low_ff))
    table.fail_key("resolution_ff", "must be narrower than the window high_ff - low_ff");
  table.finish();
  return settings;
}

// Largest direct scan: resolution units either side of a search's result
constexpr int kMaxScanSteps = 10;

struct SettingFault {
  std::string key;
  std::string what;
};

std::optional<SettingFault> constraint_fault(const ConstraintSettings& settings) {
  const std::pair<const char*, double> numbers[] = {{"window_low_ns", settings.window_low_ns},
                                                    {"window_high_ns", settings.window_high_ns},
                                                    {"resolution_ps", settings.resolution_ps},
                                                    {"pushout_pct", settings.pushout_pct},
                                                    {"q_load_pf", settings.q_load_pf},
                                                    {"bracket_half_ps", settings.bracket_half_ps},
                                                    {"bound_ps", settings.bound_ps},
                                                    {"share_of_bound", settings.share_of_bound},
                                                    {"max_step_ps", settings.max_step_ps},
                                                    {"max_step_per_slew", settings.max_step_per_slew},
                                                    {"half_period_per_slew", settings.half_period_per_slew}};
  for (const auto& [key, value] : numbers)
    if (!std::isfinite(value)) return SettingFault{key, fmt::format("must be finite, got {}", value)};

  // Window
  if (!(settings.window_high_ns > 0))
    return SettingFault{"window_high_ns", fmt::format("must lie above 0, got {}", settings.window_high_ns)};
  if (!(settings.window_low_ns < settings.window_high_ns))
    return SettingFault{"window_low_ns", fmt::format("must lie below window_high_ns {}, got {}",
                                                     settings.window_high_ns, settings.window_low_ns)};

  // Resolution and steps
  const double low_ps = settings.window_low_ns * 1000;
  const double high_ps = settings.window_high_ns * 1000;
  if (!(settings.resolution_ps >= kMinConstraintResolutionPs))
    return SettingFault{"resolution_ps", fmt::format("must be at least {} ps, got {}", kMinConstraintResolutionPs,
                                                     settings.resolution_ps)};
  if (!(settings.resolution_ps < high_ps - low_ps))
    return SettingFault{"resolution_ps", fmt::format("must be narrower than the window of {} ps, got {}",
                                                     high_ps - low_ps, settings.resolution_ps)};
  if (settings.max_steps < 1 || settings.max_steps > kMaxConstraintSteps)
    return SettingFault{"max_steps",
                        fmt::format("must lie in [1, {}], got {}", kMaxConstraintSteps, settings.max_steps)};
  if (settings.max_window_widenings < 0 || settings.max_window_widenings > kMaxWindowWidenings)
    return SettingFault{"max_window_widenings", fmt::format("must lie in [0, {}], got {}", kMaxWindowWidenings,
                                                            settings.max_window_widenings)};
  if (settings.max_reference_moves < 0 || settings.max_reference_moves > kMaxReferenceMoves)
    return SettingFault{"max_reference_moves", fmt::format("must lie in [0, {}], got {}", kMaxReferenceMoves,
                                                           settings.max_reference_moves)};

  // Each widening doubles the window, so it adds one bisection step
  const int steps = bisection_steps(low_ps, high_ps, settings.resolution_ps) + settings.max_window_widenings;
  if (steps > settings.max_steps)
    return SettingFault{"max_steps", fmt::format("the window of {} ps widened {} times at {} ps needs {} bisection "
                                                 "steps, more than {}",
                                                 high_ps - low_ps, settings.max_window_widenings,
                                                 settings.resolution_ps, steps, settings.max_steps)};

  // Brackets: both of their ends and the agreement windows keep the resolution
  if (!(2 * settings.bracket_half_ps > settings.resolution_ps))
    return SettingFault{"bracket_half_ps", fmt::format("must span more than resolution_ps {} both ways, got {}",
                                                       settings.resolution_ps, settings.bracket_half_ps)};
  const int bracket_steps =
      bisection_steps(0, 2 * settings.bracket_half_ps, settings.resolution_ps) + settings.max_window_widenings;
  if (bracket_steps > settings.max_steps)
    return SettingFault{"max_steps", fmt::format("a bracket of {} ps widened {} times at {} ps needs {} bisection "
                                                 "steps, more than {}",
                                                 2 * settings.bracket_half_ps, settings.max_window_widenings,
                                                 settings.resolution_ps, bracket_steps, settings.max_steps)};

  // Transient
  if (!(settings.max_step_ps > 0))
    return SettingFault{"max_step_ps", fmt::format("must lie above 0, got {}", settings.max_step_ps)};
  if (!(settings.max_step_per_slew > 0))
    return SettingFault{"max_step_per_slew", fmt::format("must lie above 0, got {}", settings.max_step_per_slew)};
  if (!(settings.half_period_per_slew > 0))
    return SettingFault{"half_period_per_slew",
                        fmt::format("must lie above 0, got {}", settings.half_period_per_slew)};

  // Tables
  if (!(settings.bound_ps > 0))
    return SettingFault{"bound_ps", fmt::format("must lie above 0, got {}", settings.bound_ps)};
  if (!(settings.share_of_bound > 0 && settings.share_of_bound <= 1))
    return SettingFault{"share_of_bound", fmt::format("must lie in (0, 1], got {}", settings.share_of_bound)};
  if (settings.max_axis_points < 2 || settings.max_axis_points > kMaxConstraintAxisPoints)
    return SettingFault{"max_axis_points", fmt::format("must lie in [2, {}], got {}", kMaxConstraintAxisPoints,
                                                       settings.max_axis_points)};
  if (settings.other_judging_points < 0)
    return SettingFault{"other_judging_points", fmt::format("must not be negative, got {}",
                                                            settings.other_judging_points)};

  // Criteria and runs
  if (!(settings.pushout_pct > 0 && settings.pushout_pct <= 100))
    return SettingFault{"pushout_pct", fmt::format("must lie in (0, 100], got {}", settings.pushout_pct)};
  if (!(settings.q_load_pf > 0))
    return SettingFault{"q_load_pf", fmt::format("must lie above 0, got {}", settings.q_load_pf)};
  if (settings.scan_steps < 1 || settings.scan_steps > kMaxScanSteps)
    return SettingFault{"scan_steps", fmt::format("must lie in [1, {}], got {}", kMaxScanSteps, settings.scan_steps)};
  return std::nullopt;
}

// A whole count in [low, high]
int bounded_count(SpecTable& table, const std::string& key, int low, int high) {
  const double value = bounded(table, key, low, true, high, true);
  if (value != std::floor(value)) table.fail_key(key, "must be a whole number");
  return static_cast<int>(value);
}

ConstraintSettings read_constraint(SpecTable table) {
  ConstraintSettings settings;
  settings.window_low_ns = table.number("window_low_ns");
  settings.window_high_ns = table.number("window_high_ns");
  settings.resolution_ps = table.number("resolution_ps");
  settings.max_steps = bounded_count(table, "max_steps", 1, kMaxConstraintSteps);
  settings.pushout_pct = table.number("pushout_pct");
  const std::string criterion = table.string("liberty_criterion");
  if (criterion == "pushout") settings.liberty_criterion = ConstraintCriterion::pushout;
  else if (criterion == "pass_fail") settings.liberty_criterion = ConstraintCriterion::pass_fail;
  else table.fail_key("liberty_criterion", "must be \"pushout\" or \"pass_fail\", got \"" + criterion + "\"");
  settings.q_load_pf = table.number("q_load_pf");
  settings.scan_steps = bounded_count(table, "scan_steps", 1, kMaxScanSteps);
  settings.max_window_widenings = bounded_count(table, "max_window_widenings", 0, kMaxWindowWidenings);
  settings.max_reference_moves = bounded_count(table, "max_reference_moves", 0, kMaxReferenceMoves);
  settings.bracket_half_ps = table.number("bracket_half_ps");
  settings.bound_ps = table.number("bound_ps");
  settings.share_of_bound = table.number("share_of_bound");
  settings.max_axis_points = bounded_count(table, "max_axis_points", 2, kMaxConstraintAxisPoints);
  settings.judging_seed = bounded_count(table, "judging_seed", 0, 1000000);
  settings.other_judging_points = bounded_count(table, "other_judging_points", 0, 1000);
  settings.max_step_ps = table.number("max_step_ps");
  settings.max_step_per_slew = table.number("max_step_per_slew");
  settings.half_period_per_slew = table.number("half_period_per_slew");
  table.finish();
  if (const std::optional<SettingFault> fault = constraint_fault(settings)) table.fail_key(fault->key, fault->what);
  return settings;
}

}  // namespace

const char* criterion_name(ConstraintCriterion criterion) {
  return criterion == ConstraintCriterion::pushout ? "pushout" : "pass_fail";
}

void check_constraint_settings(const ConstraintSettings& settings) {
  if (const std::optional<SettingFault> fault = constraint_fault(settings))
    throw Error("constraint." + fault->key + ": " + fault->what);
}

Defaults read_defaults_tables(SpecTable& top) {
  Defaults defaults;
  defaults.kit = read_kit(top.table("kit"));
  defaults.simulator = read_simulator(top.table("simulator"));
  defaults.load_delay = read_load_delay_table(top.table("load_delay"));
  defaults.clock_q = read_load_delay_table(top.table("clock_q"));
  defaults.refine = read_refine(top.table("refine"));
  defaults.input_cap = read_input_cap(top.table("input_cap"));
  defaults.constraint = read_constraint(top.table("constraint"));
  return defaults;
}

LoadDelaySettings read_transient_settings(SpecTable table) { return read_load_delay_table(std::move(table)); }

Defaults read_defaults(const std::vector<std::string>& paths) {
  toml::table merged = read_merged_toml(paths);
  SpecTable top(merged, join_paths(paths), "");
  Defaults defaults = read_defaults_tables(top);
  top.finish();
  return defaults;
}

}  // namespace ct
