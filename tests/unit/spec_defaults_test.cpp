// ---------------------------------------------------------------------------
// spec_defaults_test.cpp - reader of spec/defaults.toml
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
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
