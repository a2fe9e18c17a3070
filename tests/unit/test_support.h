// ---------------------------------------------------------------------------
// test_support.h - helpers shared by the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <gtest/gtest.h>

#include "core/text_file.h"
#include "core/types.h"
#include "measure/load_delay.h"

namespace ct::test {

namespace fs = std::filesystem;

// Files

// Whole file as text; throws ct::Error naming the path when it cannot be opened
inline std::string read_text(const std::string& path) { return read_text_file(path, "file"); }

// Writes `text` to folder/name and returns the path
inline std::string write_text(const fs::path& folder, const std::string& name,
                              const std::string& text) {
  const fs::path path = folder / name;
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw Error("cannot write " + path.string());
  return path.string();
}

// Shipped Liberty of a corner; an unset PDK_ROOT fails the test that asks
inline std::string kit_lib(const std::string& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw Error("PDK_ROOT is not set");
  return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner +
         ".lib";
}

// Command lines

// Parses `words` (from "celltiming" on) with a fresh app that `add` gives
// its subcommand, as main builds it
inline void run_command_line(const std::function<void(CLI::App&)>& add, const std::vector<std::string>& words) {
  std::vector<const char*> argv;
  for (const auto& word : words) argv.push_back(word.c_str());
  CLI::App app("celltiming");
  add(app);
  app.parse(static_cast<int>(argv.size()), argv.data());
}

// Shell words that run extract/NAME with this build's celltiming
inline std::string extract_script(const std::string& name) {
  return std::string("CELLTIMING='") + CT_CELLTIMING + "' '" + CT_SOURCE_DIR + "/extract/" + name + "'";
}

// Temporary folders

// Session outputs stored in a cache folder; none when the folder was never made
inline std::size_t cache_entries(const fs::path& folder) {
  std::size_t stored = 0;
  if (fs::exists(folder))
    for (const auto& entry : fs::directory_iterator(folder)) stored += entry.path().extension() == ".out";
  return stored;
}

// Empty folder `name` under one folder per test suite and process, so that
// parallel runs of the binary never share one
inline fs::path scratch(const std::string& name) {
  const std::string suite =
      ::testing::UnitTest::GetInstance()->current_test_info()->test_suite_name();
  const fs::path folder =
      fs::temp_directory_path() / ("ct_" + suite + "_" + std::to_string(getpid())) / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// Fixture with a fresh `folder` per test. A failed test leaves its folder
// behind, for a look at what the code under test wrote.
class FolderTest : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    folder = fs::temp_directory_path() / ("ct_" + std::string(info->test_suite_name()) + "_" +
                                          info->name() + "_" + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
  }
  void TearDown() override {
    if (!HasFailure()) fs::remove_all(folder);
  }

  std::string write_text(const std::string& name, const std::string& text) {
    return test::write_text(folder, name, text);
  }

  fs::path folder;
};

// Errors

// Message of the ct::Error that `action` throws; none when it throws nothing
inline std::optional<std::string> error_message(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return std::string(error.what());
  }
  return std::nullopt;
}

// Message of the ct::Error thrown, or "" when nothing was thrown
inline std::string failure_of(const std::function<void()>& action) {
  return error_message(action).value_or("");
}

// Fails unless `action` throws ct::Error whose message holds `expected`
inline void expect_error(const std::function<void()>& action, const std::string& expected) {
  const std::optional<std::string> message = error_message(action);
  if (!message) {
    ADD_FAILURE() << "no ct::Error thrown; expected one holding: " << expected;
    return;
  }
  EXPECT_NE(message->find(expected), std::string::npos)
      << "message: " << *message << "\nexpected to hold: " << expected;
}

// Liberty headers

// sky130_fd_sc_hd's measurement points: delay at 50%, slew from 20% to 80%,
// slew_derate_from_library 1
inline void set_kit_thresholds(LibertyHeader& header) {
  header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
  header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
  header.slew_derate_from_library = 1;
}

// Units of our own choosing with the kit's thresholds; no driver_waveform_name
inline LibertyHeader made_up_header() {
  LibertyHeader header;
  header.time_unit = "1ns";
  header.voltage_unit = "1V";
  header.current_unit = "1mA";
  header.pulling_resistance_unit = "1kohm";
  header.leakage_power_unit = "1nW";
  header.capacitive_load_unit_value = 1;
  header.capacitive_load_unit_name = "pf";
  set_kit_thresholds(header);
  return header;
}

// A made-up inverter of tests/cases/spice/ct_rc_inv.spice (ct_rc_inv_0p8ns
// or ct_rc_inv_10ns), run in `folder` with no device models
inline LoadDelayCell rc_inverter(const std::string& cell_name, const fs::path& folder, int max_window_doublings) {
  LoadDelayCell cell;
  cell.cell = cell_name;
  cell.netlist_kind = "plain";
  cell.netlist_path = CT_SOURCE_DIR "/tests/cases/spice/ct_rc_inv.spice";
  cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.model_lib_path = CT_SOURCE_DIR "/tests/cases/spice/ct_no_models.lib";
  cell.template_path = CT_SOURCE_DIR "/decks/load_delay.sp";
  cell.run_root = (folder / "run").string();
  cell.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  set_kit_thresholds(cell.header);
  cell.settings = {0.2, 1.0, 2.0, 40.0, 0.02, 2.0, 1.0, max_window_doublings};
  return cell;
}

// Port order of a subckt of the kit's SPICE netlist
inline std::vector<std::string> kit_ports(const std::string& cell) {
  const char* root = std::getenv("PDK_ROOT");
  const std::string kit_spice =
      std::string(root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::ifstream in(kit_spice);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string directive, name, port;
    words >> directive >> name;
    if (directive != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    while (words >> port) ports.push_back(port);
    return ports;
  }
  throw Error("no subckt " + cell + " in " + kit_spice);
}

}  // namespace ct::test
