// ---------------------------------------------------------------------------
// netlist_prepare_test.cpp - tests of the netlist checks and extraction
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "core/types.h"
#include "netlist/netlist_command.h"
#include "netlist/prepare.h"
#include "spec/defaults.h"
#include "test_support.h"

using ct::test::expect_error;
using ct::test::extract_script;
using ct::test::read_text;

namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
  return std::string(CT_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

const std::string defaults_toml = std::string(CT_SOURCE_DIR) + "/spec/defaults.toml";
const std::string nokit_toml =
    std::string(CT_SOURCE_DIR) + "/tests/cases/spec/defaults_nokit.toml";

// Parses `words` after "celltiming netlist" with a fresh subcommand
void run_netlist(std::vector<std::string> words) {
  words.insert(words.begin(), {"celltiming", "netlist"});
  ct::test::run_command_line(ct::add_netlist_subcommand, words);
}

// Fresh folder per test, with the made-up kit of ct_inv
class NetlistFolder : public ct::test::FolderTest {
 protected:
  // Made-up kit of ct_inv, with `rc_case` as its extraction
  ct::NetlistPaths inv_paths(const std::string& rc_case, const std::string& lef = "ct_kit.lef") {
    fs::copy_file(case_path(rc_case), folder / "ct_inv.rc.spice");
    ct::NetlistPaths paths;
    paths.kit_spice = case_path("ct_kit.spice");
    paths.lef = case_path(lef);
    paths.mag = case_path("ct_inv.mag");
    paths.netlists_dir = folder.string();
    return paths;
  }
};

class NetlistPrepare : public NetlistFolder {};
class NetlistExtract : public NetlistFolder {};
class NetlistKitPaths : public NetlistFolder {};

}  // namespace

// Matching extraction
TEST_F(NetlistPrepare, MatchingExtractionPasses) {
  const ct::NetlistCheck check = ct::prepare_netlist("ct_inv", "rc", inv_paths("ct_inv.rc.spice"));
  EXPECT_EQ(check.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(check.plain.transistors, 2);
  EXPECT_EQ(check.extracted.transistors, 2);
  EXPECT_EQ(check.extracted.resistors, 4);
  EXPECT_EQ(check.extracted.capacitors, 3);

  // Plain netlist
  const std::string plain = read_text(folder.string() + "/ct_inv.plain.spice");
  EXPECT_EQ(plain.rfind("* ct_inv cut by celltiming from " + case_path("ct_kit.spice") + "\n", 0),
            0u);
  const ct::Subckt cut = ct::read_subckt(folder.string() + "/ct_inv.plain.spice", "ct_inv");
  EXPECT_EQ(cut.ports, check.ports);
  EXPECT_EQ(ct::count_devices(cut).transistors, 2);

  // JSON
  const auto json = nlohmann::json::parse(read_text(folder.string() + "/ct_inv.netlist.json"));
  EXPECT_EQ(json["cell"], "ct_inv");
  EXPECT_EQ(json["ports"], nlohmann::json(check.ports));
  EXPECT_EQ(json["devices_plain"], 2);
  EXPECT_EQ(json["devices_rc"], 2);
  EXPECT_EQ(json["resistors_rc"], 4);
  EXPECT_EQ(json["capacitors_rc"], 3);
  EXPECT_DOUBLE_EQ(json["area_um2"].get<double>(), 3.7536);
  EXPECT_DOUBLE_EQ(json["lef_size_um"][0].get<double>(), 1.38);
  EXPECT_DOUBLE_EQ(json["lef_size_um"][1].get<double>(), 2.72);
}

// Device count mismatch, both ways
TEST_F(NetlistPrepare, FewerTransistorsFail) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_fewer.rc.spice");
  std::ofstream(folder.string() + "/ct_inv.netlist.json") << "{}\n";  // stale result
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "ct_inv: 1 transistors in " + folder.string() + "/ct_inv.rc.spice, 2 in the kit's netlist");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

TEST_F(NetlistPrepare, MoreTransistorsFail) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_more.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); }, "ct_inv: 3 transistors in");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

// Transistor sizes and models
TEST_F(NetlistPrepare, ChangedWidthFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_wider.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "ct_inv: transistors differ from the kit's, first sky130_fd_pr__nfet_01v8 w=0.65 "
               "l=0.15 um m=1 nf=1: 0 in " + folder.string() + "/ct_inv.rc.spice, 1 in the kit's "
               "netlist " + case_path("ct_kit.spice"));
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

// The narrower device sorts first, so the message names the extracted side
TEST_F(NetlistPrepare, NarrowerWidthFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_narrower.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "first sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 um m=1 nf=1: 1 in " + folder.string() +
                   "/ct_inv.rc.spice, 0 in the kit's netlist");
}

TEST_F(NetlistPrepare, ChangedLengthFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_longer.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "first sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 um m=1 nf=1: 0 in");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

TEST_F(NetlistPrepare, ChangedModelFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_model.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "first sky130_fd_pr__pfet_01v8 w=1 l=0.15 um m=1 nf=1: 1 in");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

TEST_F(NetlistPrepare, ChangedMultiplierFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_parallel.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "first sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 um m=1 nf=1: 0 in");
}

// Size tolerance of 1e-6 um
TEST_F(NetlistPrepare, WidthJustWithinTolerancePasses) {
  // 0.6500009 against 0.65
  const ct::NetlistPaths paths = inv_paths("ct_inv_width_within.rc.spice");
  EXPECT_NO_THROW(ct::prepare_netlist("ct_inv", "rc", paths));
}

TEST_F(NetlistPrepare, WidthJustPastToleranceFails) {
  // 0.6500011 against 0.65
  const ct::NetlistPaths paths = inv_paths("ct_inv_width_past.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "first sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 um m=1 nf=1: 0 in");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

// w=65 l=15 under .option scale=0.01u
TEST_F(NetlistPrepare, ScaledExtractionPasses) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_scaled.rc.spice");
  EXPECT_NO_THROW(ct::prepare_netlist("ct_inv", "rc", paths));
}

TEST_F(NetlistPrepare, TransistorWithoutLengthFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_no_length.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               folder.string() + "/ct_inv.rc.spice: X1 of ct_inv: no l=");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

// Port order mismatch
TEST_F(NetlistPrepare, PortOrderMismatchFails) {
  const ct::NetlistPaths paths = inv_paths("ct_inv_ports.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); },
               "(Y A VGND VNB VPB VPWR) differs from the kit's (A VGND VNB VPB VPWR Y)");
}

// Area tolerance of 1e-6 um2
TEST_F(NetlistPrepare, AreaJustWithinTolerancePasses) {
  // 1.3800003 x 2.72 differs from 1.38 x 2.72 by 8.2e-7 um2
  const ct::NetlistPaths paths = inv_paths("ct_inv.rc.spice", "ct_kit_within.lef");
  EXPECT_NO_THROW(ct::prepare_netlist("ct_inv", "rc", paths));
}

TEST_F(NetlistPrepare, AreaJustPastToleranceFails) {
  // 1.3800004 x 2.72 differs from 1.38 x 2.72 by 1.09e-6 um2
  const ct::NetlistPaths paths = inv_paths("ct_inv.rc.spice", "ct_kit_past.lef");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); }, "ct_inv: area from FIXED_BBOX");
  EXPECT_FALSE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

// Missing input
TEST_F(NetlistPrepare, MissingExtractionFails) {
  ct::NetlistPaths paths = inv_paths("ct_inv.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc_all", paths); },
               "no extracted netlist " + folder.string() + "/ct_inv.rc_all.spice");
}

TEST_F(NetlistPrepare, MissingKitFilesFail) {
  ct::NetlistPaths paths = inv_paths("ct_inv.rc.spice");
  paths.mag = case_path("absent.mag");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); }, "cannot read Magic layout");
  paths.mag = case_path("ct_inv.mag");
  paths.lef = case_path("absent.lef");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); }, "cannot read LEF file");
  paths.lef = case_path("ct_kit.lef");
  paths.kit_spice = case_path("absent.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "rc", paths); }, "cannot read SPICE file");
}

TEST_F(NetlistPrepare, CellMissingFromKitFails) {
  ct::NetlistPaths paths = inv_paths("ct_inv.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_absent", "rc", paths); }, "no .subckt ct_absent");
}

TEST_F(NetlistPrepare, UnknownKindFails) {
  ct::NetlistPaths paths = inv_paths("ct_inv.rc.spice");
  expect_error([&] { ct::prepare_netlist("ct_inv", "plain", paths); },
               "unknown netlist kind 'plain'");
}

// Kit files from the [kit] table
TEST_F(NetlistKitPaths, KitFilesExist) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  const ct::KitSettings kit = ct::read_defaults({defaults_toml}).kit;
  const ct::NetlistPaths paths = ct::kit_netlist_paths(kit, "sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(paths.kit_spice, kit.library_path() + "/spice/sky130_fd_sc_hd.spice");
  EXPECT_EQ(paths.lef, kit.library_path() + "/lef/sky130_fd_sc_hd.lef");
  EXPECT_EQ(paths.mag, kit.library_path() + "/mag/sky130_fd_sc_hd__a21oi_2.mag");
  EXPECT_TRUE(fs::exists(paths.kit_spice)) << paths.kit_spice;
  EXPECT_TRUE(fs::exists(paths.lef)) << paths.lef;
  EXPECT_TRUE(fs::exists(paths.mag)) << paths.mag;
}

TEST_F(NetlistKitPaths, PathsFollowKitSettings) {
  ct::KitSettings kit;
  kit.pdk_root = "/kits";
  kit.pdk = "nokit";
  kit.library = "nokit_cells";
  const ct::NetlistPaths paths = ct::kit_netlist_paths(kit, "nokit_cells__inv_1");
  EXPECT_EQ(paths.kit_spice, "/kits/nokit/libs.ref/nokit_cells/spice/nokit_cells.spice");
  EXPECT_EQ(paths.lef, "/kits/nokit/libs.ref/nokit_cells/lef/nokit_cells.lef");
  EXPECT_EQ(paths.mag, "/kits/nokit/libs.ref/nokit_cells/mag/nokit_cells__inv_1.mag");
}

// A kit folder and model library of nokit are made, but no library files,
// so the netlist step must name the kit SPICE it cannot read.
TEST_F(NetlistKitPaths, NokitNamesMissingFile) {
  const fs::path library = folder / "nokit/libs.ref/sky130_fd_sc_hd";
  fs::create_directories(library);
  fs::create_directories(folder / "nokit/libs.tech/combined");
  write_text("nokit/libs.tech/combined/sky130.lib.spice", "* empty\n");
  const std::string root_toml =
      write_text("root.toml", "[kit]\npdk_root = \"" + folder.string() + "\"\n");

  const std::string kit_spice = (library / "spice/sky130_fd_sc_hd.spice").string();
  expect_error([&] {
    run_netlist({"-c", "sky130_fd_sc_hd__a21oi_2", "--netlists", folder.string() + "/netlists",
                 defaults_toml, root_toml, nokit_toml});
  }, "cannot read SPICE file " + kit_spice);

  // Same with the kit SPICE given, so the .mag is the missing file
  fs::create_directories(folder / "netlists");
  fs::copy_file(case_path("ct_inv.rc.spice"), folder / "netlists/ct_inv.rc.spice");
  const std::string mag = (library / "mag/ct_inv.mag").string();
  expect_error([&] {
    run_netlist({"-c", "ct_inv", "--netlists", folder.string() + "/netlists", "--kit-spice",
                 case_path("ct_kit.spice"), defaults_toml, root_toml, nokit_toml});
  }, "cannot read Magic layout " + mag);
}

// Without a nokit folder the defaults reader already fails
TEST_F(NetlistKitPaths, NokitWithoutFolderFails) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  expect_error([&] { run_netlist({"-c", "ct_inv", defaults_toml, nokit_toml}); },
               "kit nokit not found: no folder " + std::string(std::getenv("PDK_ROOT")) + "/nokit");
}

TEST_F(NetlistKitPaths, UnsetPdkRootFails) {
  const char* saved = std::getenv("PDK_ROOT");
  const std::string value = saved == nullptr ? "" : saved;
  unsetenv("PDK_ROOT");
  const std::string message =
      ct::test::failure_of([] { run_netlist({"-c", "sky130_fd_sc_hd__a21oi_2", defaults_toml}); });
  if (saved != nullptr) setenv("PDK_ROOT", value.c_str(), 1);
  EXPECT_NE(message.find("$PDK_ROOT is not set"), std::string::npos) << message;
}

TEST_F(NetlistKitPaths, NoControlFilesFail) {
  expect_error([] { run_netlist({"-c", "ct_inv", "--kit-spice", case_path("ct_kit.spice")}); },
               "give the control files (spec/defaults.toml) or all of --kit-spice, --lef and --mag");
}

// Subcommand
TEST_F(NetlistPrepare, SubcommandWritesJsonAndThrowsOnMismatch) {
  inv_paths("ct_inv.rc.spice");
  const std::string kit_spice = case_path("ct_kit.spice"), lef = case_path("ct_kit.lef"),
                    mag = case_path("ct_inv.mag"), netlists = folder.string();
  {
    CLI::App app("celltiming");
    ct::add_netlist_subcommand(app);
    const char* argv[] = {"celltiming", "netlist", "-c", "ct_inv", "--kit-spice", kit_spice.c_str(),
                          "--lef", lef.c_str(), "--mag", mag.c_str(), "--netlists",
                          netlists.c_str()};
    EXPECT_NO_THROW(app.parse(12, argv));
    EXPECT_TRUE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
  }
  fs::copy_file(case_path("ct_inv_more.rc.spice"), folder.string() + "/ct_inv.rc.spice",
                fs::copy_options::overwrite_existing);
  {
    CLI::App app("celltiming");
    ct::add_netlist_subcommand(app);
    const char* argv[] = {"celltiming", "netlist", "-c", "ct_inv", "--kit-spice", kit_spice.c_str(),
                          "--lef", lef.c_str(), "--mag", mag.c_str(), "--netlists",
                          netlists.c_str()};
    expect_error([&] { app.parse(12, argv); }, "ct_inv: 3 transistors in");
  }
}

// The options win over the kit of the control files
TEST_F(NetlistPrepare, SubcommandOptionsOverrideControlFiles) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  inv_paths("ct_inv.rc.spice");
  EXPECT_NO_THROW(run_netlist({"-c", "ct_inv", "--kit-spice", case_path("ct_kit.spice"), "--lef",
                               case_path("ct_kit.lef"), "--mag", case_path("ct_inv.mag"),
                               "--netlists", folder.string(), defaults_toml}));
  EXPECT_TRUE(fs::exists(folder.string() + "/ct_inv.netlist.json"));
}

// Magic extraction of a21oi_2 in each style, then the checks against the kit
namespace {

bool rail(const std::string& node) {
  const std::string net = node.substr(0, node.find('.'));
  return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB";
}

// Resistors on rails and on other nets
std::pair<int, int> resistors_on_rails_and_signals(const ct::Subckt& subckt) {
  int on_rails = 0, on_signals = 0;
  for (const auto& line : subckt.lines) {
    if (line[0] != 'R') continue;
    std::istringstream words(line);
    std::string name, first, second;
    words >> name >> first >> second;
    if (rail(first) || rail(second))
      ++on_rails;
    else
      ++on_signals;
  }
  return {on_rails, on_signals};
}

}  // namespace

TEST_F(NetlistExtract, A21oi2EachStyle) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  const std::string cell = "sky130_fd_sc_hd__a21oi_2";
  const ct::NetlistPaths kit = ct::kit_netlist_paths(ct::read_defaults({defaults_toml}).kit, cell);
  for (const std::string style : {"rc", "c", "rc_all"}) {
    SCOPED_TRACE(style);
    const std::string command = "cd '" + folder.string() + "' && " + extract_script("extract.sh") + " " +
                                cell + " " + style + " >extract_" + style + ".out 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0)
        << command << "\n" << read_text(folder.string() + "/extract_" + style + ".out");
    EXPECT_TRUE(fs::exists(folder.string() + "/build/extract/" + style + "/" + cell + "/magic.log"));

    ct::NetlistPaths paths = kit;
    paths.netlists_dir = folder.string() + "/build/netlists";
    const ct::NetlistCheck check = ct::prepare_netlist(cell, style, paths);
    EXPECT_EQ(check.plain.transistors, 12);
    EXPECT_EQ(check.extracted.transistors, 12);
    EXPECT_GT(check.extracted.capacitors, 0);
    EXPECT_NEAR(check.mag_size.area_um2(), 8.7584, 1e-6);

    const auto [on_rails, on_signals] = resistors_on_rails_and_signals(
        ct::read_subckt(paths.netlists_dir + "/" + cell + "." + style + ".spice", cell));
    if (style == "rc") {
      EXPECT_EQ(on_rails, 0);
      EXPECT_GT(on_signals, 0);
    } else if (style == "c") {
      EXPECT_EQ(on_rails + on_signals, 0);
    } else {
      EXPECT_GT(on_rails, 0);
      EXPECT_GT(on_signals, 0);
    }
  }
}

TEST_F(NetlistExtract, UnknownCellFailsExtraction) {
  const std::string command =
      "cd '" + folder.string() + "' && " + extract_script("extract.sh") + " sky130_fd_sc_hd__absent_1 rc >out 2>&1";
  EXPECT_NE(std::system(command.c_str()), 0);
  EXPECT_NE(read_text(folder.string() + "/out").find("no layout"), std::string::npos)
      << read_text(folder.string() + "/out");
}

// ngspice DC operating point of the rc netlist: A1 = A2 = B1 = 0 gives Y high
TEST_F(NetlistExtract, A21oi2RcOperatingPoint) {
  const std::string cell = "sky130_fd_sc_hd__a21oi_2";
  const std::string command = "cd '" + folder.string() + "' && " + extract_script("extract.sh") + " " + cell +
                              " rc >out 2>&1 && " + extract_script("check_op.sh") + " " + cell + " rc >>out 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read_text(folder.string() + "/out");
  const std::string log =
      read_text(folder.string() + "/build/extract/rc/" + cell + "/op_check.log");
  const auto at = log.find("OP Y = ");
  ASSERT_NE(at, std::string::npos) << log;
  EXPECT_GT(std::stod(log.substr(at + 7)), 1.7) << log;
}
