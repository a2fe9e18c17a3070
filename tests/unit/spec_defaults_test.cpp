// ---------------------------------------------------------------------------
// spec_defaults_test.cpp - reader of spec/defaults.toml
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>

#include "core/types.h"
#include "spec/defaults.h"
#include "test_support.h"

using ct::test::failure_of;

namespace {

const std::string defaults_file = std::string(CT_SOURCE_DIR) + "/spec/defaults.toml";
std::string case_file(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/spec/" + name; }

std::string defaults_failure(const std::string& override_case) {
  return failure_of([&] { ct::read_defaults({defaults_file, case_file(override_case)}); });
}

// The project file with a [constraint] override holding `lines`
std::string constraint_override(const std::string& lines) {
  return ct::test::write_text(ct::test::scratch("constraint"), "constraint_override.toml",
                              "[constraint]\n" + lines + "\n");
}

std::string constraint_failure(const std::string& lines) {
  const std::string path = constraint_override(lines);
  return failure_of([&] { ct::read_defaults({defaults_file, path}); });
}

// Unsets a variable for one test and puts it back
class UnsetVariable {
 public:
  explicit UnsetVariable(const char* name) : name_(name) {
    if (const char* value = std::getenv(name)) saved_ = value;
    unsetenv(name);
  }
  ~UnsetVariable() {
    if (saved_) setenv(name_, saved_->c_str(), 1);
  }

 private:
  const char* name_;
  std::optional<std::string> saved_;
};

}  // namespace

TEST(SpecDefaults, ProjectFile) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must be set to run the spec tests";
  ct::Defaults defaults = ct::read_defaults({defaults_file});
  EXPECT_EQ(defaults.kit.pdk_root, pdk_root);
  EXPECT_EQ(defaults.kit.pdk, "sky130A");
  EXPECT_EQ(defaults.kit.library, "sky130_fd_sc_hd");
  EXPECT_EQ(defaults.kit.model_lib_path(),
            std::string(pdk_root) + "/sky130A/libs.tech/combined/sky130.lib.spice");
  EXPECT_TRUE(std::filesystem::is_regular_file(defaults.kit.liberty_path("tt_025C_1v80")));
  EXPECT_EQ(defaults.simulator.command, "ngspice");
  EXPECT_DOUBLE_EQ(defaults.load_delay.edge_start_ns, 0.2);
  EXPECT_DOUBLE_EQ(defaults.load_delay.half_period_base_ns, 1.0);
  EXPECT_DOUBLE_EQ(defaults.load_delay.half_period_per_slew, 2.0);
  EXPECT_DOUBLE_EQ(defaults.load_delay.half_period_ns_per_pf, 40.0);
  EXPECT_DOUBLE_EQ(defaults.load_delay.max_step_per_slew, 0.02);
  EXPECT_DOUBLE_EQ(defaults.load_delay.max_step_ps, 2.0);
  EXPECT_DOUBLE_EQ(defaults.load_delay.settle_pct_of_vdd, 1.0);
  EXPECT_EQ(defaults.load_delay.max_window_doublings, 3);
}

TEST(SpecDefaults, LaterFileOverrides) {
  ct::Defaults defaults = ct::read_defaults({defaults_file, case_file("defaults_override.toml")});
  EXPECT_EQ(defaults.simulator.command, "/usr/bin/ngspice");
  EXPECT_DOUBLE_EQ(defaults.load_delay.max_step_ps, 1.5);
  EXPECT_DOUBLE_EQ(defaults.load_delay.max_step_per_slew, 0.02);  // kept from the first file
}

TEST(SpecDefaults, AtLimitsAccepted) {
  ct::Defaults defaults = ct::read_defaults({defaults_file, case_file("defaults_at_limits.toml")});
  EXPECT_DOUBLE_EQ(defaults.load_delay.half_period_per_slew, 0.001);
  EXPECT_DOUBLE_EQ(defaults.load_delay.half_period_ns_per_pf, 0.001);
  EXPECT_DOUBLE_EQ(defaults.load_delay.max_step_per_slew, 1.0);
  EXPECT_DOUBLE_EQ(defaults.load_delay.max_step_ps, 2.0);  // integer 2 read as a number
  EXPECT_DOUBLE_EQ(defaults.load_delay.settle_pct_of_vdd, 49.9);
  EXPECT_EQ(defaults.load_delay.max_window_doublings, 6);
}

TEST(SpecDefaults, RefineBoundsAreTheSpecifications) {
  const ct::Defaults defaults = ct::read_defaults({defaults_file});
  EXPECT_DOUBLE_EQ(defaults.refine.bound_pct, 5.0);
  EXPECT_DOUBLE_EQ(defaults.refine.bound_ps, 2.0);
  EXPECT_LE(defaults.refine.share_of_bound, 1.0);
  const std::string message = defaults_failure("defaults_refine_max_rounds15.toml");
  EXPECT_NE(message.find("whole number"), std::string::npos) << message;
}

TEST(SpecDefaults, PastLimitsFail) {
  const std::pair<const char*, const char*> cases[] = {
      {"defaults_edge_start_zero.toml", "load_delay.edge_start_ns"},
      {"defaults_half_period_base_zero.toml", "load_delay.half_period_base_ns"},
      {"defaults_half_period_per_slew_negative.toml", "load_delay.half_period_per_slew"},
      {"defaults_half_period_per_slew_zero.toml", "load_delay.half_period_per_slew"},
      {"defaults_half_period_per_pf_zero.toml", "load_delay.half_period_ns_per_pf"},
      {"defaults_half_period_per_pf_negative.toml", "load_delay.half_period_ns_per_pf"},
      {"defaults_max_step_per_slew_zero.toml", "load_delay.max_step_per_slew"},
      {"defaults_max_step_per_slew_over.toml", "load_delay.max_step_per_slew"},
      {"defaults_max_step_zero.toml", "load_delay.max_step_ps"},
      {"defaults_settle_zero.toml", "load_delay.settle_pct_of_vdd"},
      {"defaults_settle_fifty.toml", "load_delay.settle_pct_of_vdd"},
      {"defaults_window_doublings7.toml", "load_delay.max_window_doublings"},
      {"defaults_window_doublings_negative.toml", "load_delay.max_window_doublings"},
      {"defaults_refine_bound_pct501.toml", "refine.bound_pct"},
      {"defaults_refine_bound_ps201.toml", "refine.bound_ps"},
      {"defaults_refine_share_of_bound101.toml", "refine.share_of_bound"},
      {"defaults_refine_max_rounds11.toml", "refine.max_rounds"},
      {"defaults_refine_max_unseen_rounds11.toml", "refine.max_unseen_rounds"},
      {"defaults_refine_unseen_seed_negative.toml", "refine.unseen_seed"}};
  for (const auto& [file, key] : cases) {
    std::string message = defaults_failure(file);
    EXPECT_NE(message.find(key), std::string::npos) << file << ": " << message;
    EXPECT_NE(message.find("must lie in"), std::string::npos) << file << ": " << message;
    EXPECT_NE(message.find(file), std::string::npos) << file << ": " << message;
  }
}

TEST(SpecDefaults, InputCapWindow) {
  const ct::Defaults defaults = ct::read_defaults({defaults_file});
  EXPECT_DOUBLE_EQ(defaults.input_cap.low_ff, 0.05);
  EXPECT_DOUBLE_EQ(defaults.input_cap.high_ff, 50);
  EXPECT_DOUBLE_EQ(defaults.input_cap.resolution_ff, 0.01);
  EXPECT_DOUBLE_EQ(
      ct::read_defaults({defaults_file, case_file("defaults_input_cap_resolution_inside.toml")}).input_cap.resolution_ff,
      49.949);
  const std::pair<const char*, const char*> cases[] = {
      {"defaults_input_cap_high_at_low.toml", "input_cap.high_ff: must lie above low_ff"},
      {"defaults_input_cap_resolution_at_window.toml", "input_cap.resolution_ff: must be narrower"},
      {"defaults_input_cap_resistance_zero.toml", "input_cap.source_resistance_ohm: must lie in"}};
  for (const auto& [file, expected] : cases) {
    const std::string message = defaults_failure(file);
    EXPECT_NE(message.find(expected), std::string::npos) << file << ": " << message;
  }
}

TEST(SpecDefaults, UnseenSeedMustBeACount) {
  const std::string message = defaults_failure("defaults_refine_unseen_seed_fraction.toml");
  EXPECT_NE(message.find("refine.unseen_seed"), std::string::npos) << message;
  EXPECT_NE(message.find("whole number"), std::string::npos) << message;
  const ct::Defaults defaults = ct::read_defaults({defaults_file});
  EXPECT_EQ(defaults.refine.unseen_seed, 1);
  EXPECT_EQ(defaults.refine.max_unseen_rounds, 2);
}

TEST(SpecDefaults, WindowDoublingsMustBeACount) {
  const std::string message = defaults_failure("defaults_window_doublings_fraction.toml");
  EXPECT_NE(message.find("load_delay.max_window_doublings"), std::string::npos) << message;
  EXPECT_NE(message.find("whole number"), std::string::npos) << message;
}

TEST(SpecDefaults, GarbledFails) {
  std::string message = defaults_failure("defaults_garbled.toml");
  EXPECT_NE(message.find("defaults_garbled.toml:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("TOML parse error"), std::string::npos) << message;
}

TEST(SpecDefaults, TruncatedFails) {
  std::string message = defaults_failure("defaults_truncated.toml");
  EXPECT_NE(message.find("defaults_truncated.toml:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("TOML parse error"), std::string::npos) << message;
}

TEST(SpecDefaults, MissingFileFails) {
  std::string message = failure_of([] { ct::read_defaults({case_file("defaults_absent.toml")}); });
  EXPECT_NE(message.find("defaults_absent.toml: no such file"), std::string::npos) << message;
  EXPECT_NE(failure_of([] { ct::read_defaults({}); }), "");
}

TEST(SpecDefaults, MissingKeyFails) {
  std::string message = failure_of([] { ct::read_defaults({case_file("defaults_missing_key.toml")}); });
  EXPECT_NE(message.find("defaults_missing_key.toml:"), std::string::npos) << message;
  EXPECT_NE(message.find("load_delay.max_step_ps: missing key"), std::string::npos) << message;
}

TEST(SpecDefaults, UnknownKeyFails) {
  std::string message = defaults_failure("defaults_unknown_key.toml");
  EXPECT_NE(message.find("defaults_unknown_key.toml:5: load_delay.max_step_fs: unknown key"), std::string::npos)
      << message;
  message = defaults_failure("defaults_unknown_section.toml");
  EXPECT_NE(message.find("load_dealy: unknown key"), std::string::npos) << message;
}

TEST(SpecDefaults, WrongTypeFails) {
  std::string message = defaults_failure("defaults_wrong_type.toml");
  EXPECT_NE(message.find("defaults_wrong_type.toml:5: load_delay.max_step_ps: expected a number, found a string"),
            std::string::npos)
      << message;
}

TEST(SpecDefaults, MissingKitFails) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must be set to run the spec tests";
  std::string message = defaults_failure("defaults_nokit.toml");
  EXPECT_NE(message.find("kit.pdk: kit nokit not found"), std::string::npos) << message;
  EXPECT_NE(message.find(std::string(pdk_root) + "/nokit"), std::string::npos) << message;
}

TEST(SpecDefaults, MissingLibraryFails) {
  std::string message = defaults_failure("defaults_no_library.toml");
  EXPECT_NE(message.find("kit.library: library sky130_fd_sc_nolibrary not found"), std::string::npos) << message;
}

TEST(SpecDefaults, MissingModelFileFails) {
  std::string message = defaults_failure("defaults_no_model_lib.toml");
  EXPECT_NE(message.find("kit.model_lib: no model library file"), std::string::npos) << message;
  EXPECT_NE(message.find("missing.lib.spice"), std::string::npos) << message;
}

TEST(SpecDefaults, UnsetPdkRootFails) {
  UnsetVariable unset("PDK_ROOT");
  std::string message = failure_of([] { ct::read_defaults({defaults_file}); });
  EXPECT_NE(message.find("kit.pdk_root: $PDK_ROOT is not set in the environment"), std::string::npos) << message;
  EXPECT_NE(message.find("defaults.toml:"), std::string::npos) << message;
}

TEST(SpecDefaults, UnsetVariableFails) {
  UnsetVariable unset("CT_UNSET_VARIABLE");
  std::string message = defaults_failure("defaults_unset_variable.toml");
  EXPECT_NE(message.find("simulator.command: $CT_UNSET_VARIABLE is not set"), std::string::npos) << message;
}

TEST(SpecDefaults, ConstraintTable) {
  const ct::ConstraintSettings constraint = ct::read_defaults({defaults_file}).constraint;
  EXPECT_DOUBLE_EQ(constraint.window_low_ns, -1.5);
  EXPECT_DOUBLE_EQ(constraint.window_high_ns, 2.5);
  EXPECT_DOUBLE_EQ(constraint.resolution_ps, 1.0);
  EXPECT_EQ(constraint.max_steps, 16);
  EXPECT_DOUBLE_EQ(constraint.pushout_pct, 10.0);
  EXPECT_EQ(constraint.liberty_criterion, ct::ConstraintCriterion::pushout);
  EXPECT_DOUBLE_EQ(constraint.q_load_pf, 0.005);
  EXPECT_EQ(constraint.scan_steps, 4);
}

// Each limit at its edge, or just inside an open one
TEST(SpecDefaults, ConstraintAtLimitsAccepted) {
  const std::pair<const char*, std::function<bool(const ct::ConstraintSettings&)>> cases[] = {
      {"window_high_ns = 0.001\nwindow_low_ns = -0.001",
       [](const ct::ConstraintSettings& s) { return s.window_high_ns == 0.001; }},
      {"window_low_ns = -2.5", [](const ct::ConstraintSettings& s) { return s.window_low_ns == -2.5; }},
      {"window_low_ns = 2.499\nresolution_ps = 0.5",
       [](const ct::ConstraintSettings& s) { return s.window_low_ns == 2.499; }},
      {"window_low_ns = -5.5\nmax_window_widenings = 2",
       [](const ct::ConstraintSettings& s) { return s.window_low_ns == -5.5; }},
      {"resolution_ps = 0.1\nmax_window_widenings = 0",
       [](const ct::ConstraintSettings& s) { return s.resolution_ps == 0.1; }},
      {"resolution_ps = 3999.9\nbracket_half_ps = 2000", [](const ct::ConstraintSettings& s) { return s.resolution_ps == 3999.9; }},
      {"max_steps = 1\nresolution_ps = 2000\nmax_window_widenings = 0\nbracket_half_ps = 1001",
       [](const ct::ConstraintSettings& s) { return s.max_steps == 1; }},
      {"max_steps = 19", [](const ct::ConstraintSettings& s) { return s.max_steps == 19; }},
      {"max_steps = 15", [](const ct::ConstraintSettings& s) { return s.max_steps == 15; }},
      {"max_window_widenings = 0", [](const ct::ConstraintSettings& s) { return s.max_window_widenings == 0; }},
      {"max_window_widenings = 6\nmax_steps = 18",
       [](const ct::ConstraintSettings& s) { return s.max_window_widenings == 6; }},
      {"max_reference_moves = 0", [](const ct::ConstraintSettings& s) { return s.max_reference_moves == 0; }},
      {"max_reference_moves = 10", [](const ct::ConstraintSettings& s) { return s.max_reference_moves == 10; }},
      {"pushout_pct = 100", [](const ct::ConstraintSettings& s) { return s.pushout_pct == 100; }},
      {"pushout_pct = 0.001", [](const ct::ConstraintSettings& s) { return s.pushout_pct == 0.001; }},
      {"liberty_criterion = \"pass_fail\"",
       [](const ct::ConstraintSettings& s) { return s.liberty_criterion == ct::ConstraintCriterion::pass_fail; }},
      {"q_load_pf = 1e-6", [](const ct::ConstraintSettings& s) { return s.q_load_pf == 1e-6; }},
      {"scan_steps = 1", [](const ct::ConstraintSettings& s) { return s.scan_steps == 1; }},
      {"scan_steps = 10", [](const ct::ConstraintSettings& s) { return s.scan_steps == 10; }},
      {"bracket_half_ps = 0.51", [](const ct::ConstraintSettings& s) { return s.bracket_half_ps == 0.51; }},
      {"share_of_bound = 1", [](const ct::ConstraintSettings& s) { return s.share_of_bound == 1; }},
      {"max_axis_points = 2", [](const ct::ConstraintSettings& s) { return s.max_axis_points == 2; }},
      {"max_axis_points = 33", [](const ct::ConstraintSettings& s) { return s.max_axis_points == 33; }},
      {"other_judging_points = 0", [](const ct::ConstraintSettings& s) { return s.other_judging_points == 0; }},
      {"max_step_ps = 0.001", [](const ct::ConstraintSettings& s) { return s.max_step_ps == 0.001; }}};
  for (const auto& [lines, holds] : cases) {
    const std::string path = constraint_override(lines);
    ct::ConstraintSettings settings;
    EXPECT_EQ(failure_of([&] { settings = ct::read_defaults({defaults_file, path}).constraint; }), "") << lines;
    EXPECT_TRUE(holds(settings)) << lines;
  }
}

TEST(SpecDefaults, ConstraintPastLimitsFail) {
  const std::pair<const char*, const char*> cases[] = {
      {"window_high_ns = 0", "constraint.window_high_ns: must lie above 0"},
      {"window_low_ns = 2.5", "constraint.window_low_ns: must lie below window_high_ns"},
      {"resolution_ps = 0.0999", "constraint.resolution_ps: must be at least 0.1 ps"},
      {"resolution_ps = 4000", "constraint.resolution_ps: must be narrower than the window"},
      {"max_steps = 0", "constraint.max_steps: must lie in [1, 19]"},
      {"max_steps = 20", "constraint.max_steps: must lie in [1, 19]"},
      {"max_steps = 16.5", "constraint.max_steps: must be a whole number"},
      {"max_steps = 14",
       "constraint.max_steps: the window of 4000 ps widened 3 times at 1 ps needs 15 bisection steps, more than 14"},
      {"max_window_widenings = -1", "constraint.max_window_widenings: must lie in [0, 6]"},
      {"max_window_widenings = 7", "constraint.max_window_widenings: must lie in [0, 6]"},
      {"max_window_widenings = 1.5", "constraint.max_window_widenings: must be a whole number"},
      {"max_reference_moves = -1", "constraint.max_reference_moves: must lie in [0, 10]"},
      {"max_reference_moves = 11", "constraint.max_reference_moves: must lie in [0, 10]"},
      {"pushout_pct = 0", "constraint.pushout_pct: must lie in (0, 100]"},
      {"pushout_pct = 100.001", "constraint.pushout_pct: must lie in (0, 100]"},
      {"liberty_criterion = \"passfail\"", "constraint.liberty_criterion: must be \"pushout\" or \"pass_fail\""},
      {"liberty_criterion = \"Pushout\"", "constraint.liberty_criterion: must be"},
      {"liberty_criterion = 1", "constraint.liberty_criterion: expected a string"},
      {"q_load_pf = 0", "constraint.q_load_pf: must lie above 0"},
      {"scan_steps = 0", "constraint.scan_steps: must lie in [1, 10]"},
      {"scan_steps = 11", "constraint.scan_steps: must lie in [1, 10]"},
      {"scan_steps = 2.5", "constraint.scan_steps: must be a whole number"},
      {"window_high_ns = inf", "constraint.window_high_ns: must be finite"},
      {"resolution_ps = nan", "constraint.resolution_ps: must be finite"},
      {"resolution_fs = 1", "constraint.resolution_fs: unknown key"},
      {"bracket_half_ps = 0.5", "constraint.bracket_half_ps: must span more than resolution_ps 1 both ways"},
      {"bracket_half_ps = 8192\nmax_steps = 16", "constraint.max_steps: a bracket of 16384 ps widened 3 times"},
      {"bound_ps = 0", "constraint.bound_ps: must lie above 0"},
      {"share_of_bound = 0", "constraint.share_of_bound: must lie in (0, 1]"},
      {"share_of_bound = 1.001", "constraint.share_of_bound: must lie in (0, 1]"},
      {"max_axis_points = 1", "constraint.max_axis_points: must lie in [2, 33]"},
      {"max_axis_points = 34", "constraint.max_axis_points: must lie in [2, 33]"},
      {"other_judging_points = -1", "constraint.other_judging_points: must lie in [0, 1000]"},
      {"max_step_ps = 0", "constraint.max_step_ps: must lie above 0"},
      {"max_step_per_slew = 0", "constraint.max_step_per_slew: must lie above 0"},
      {"half_period_per_slew = 0", "constraint.half_period_per_slew: must lie above 0"},
      {"judging_seed = 0.5", "constraint.judging_seed: must be a whole number"}};
  for (const auto& [lines, expected] : cases) {
    const std::string message = constraint_failure(lines);
    EXPECT_NE(message.find(expected), std::string::npos) << lines << ": " << message;
    EXPECT_NE(message.find("constraint_override.toml"), std::string::npos) << lines << ": " << message;
  }
}

TEST(SpecDefaults, ConstraintKeyMissingFails) {
  std::string text = ct::test::read_text(defaults_file);
  const std::size_t line = text.find("scan_steps");
  ASSERT_NE(line, std::string::npos);
  text.erase(line, text.find('\n', line) - line);
  const std::string path = ct::test::write_text(ct::test::scratch("constraint"), "defaults_no_scan_steps.toml", text);
  const std::string message = failure_of([&] { ct::read_defaults({path}); });
  EXPECT_NE(message.find("constraint.scan_steps: missing key"), std::string::npos) << message;
}
