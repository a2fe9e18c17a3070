// ---------------------------------------------------------------------------
// cache_test.cpp - session cache key and store cases
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "core/types.h"
#include "deck/load_delay_deck.h"
#include "spice/cache.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;

namespace {

// A private copy of tests/cases/spice/cache, so edits leave the repository alone
class CacheTest : public ct::test::FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    fs::copy(CT_SOURCE_DIR "/tests/cases/spice/cache", folder / "case", fs::copy_options::recursive);
  }

  std::string read(const std::string& name) { return ct::test::read_text((folder / "case" / name).string()); }
  void append(const std::string& name, const std::string& text) {
    std::ofstream out(folder / "case" / name, std::ios::app);
    out << text;
  }
  // A fresh Cache per call: file digests are memoised for one run
  std::string key_of(const std::string& deck_name, const std::string& spiceinit = "set ngbehavior=hsa\n") {
    Cache cache((folder / "store").string(), "ngspice", false, folder.string());
    return cache.key(read(deck_name), (folder / "case").string(), spiceinit);
  }

  // A checkout at root with the cell's netlist under build/netlists, and its
  // load-delay deck as the flow writes it. The model library stands for the
  // kit: one copy outside every checkout.
  std::string checkout_deck(const fs::path& root) {
    const fs::path netlists = root / "build/netlists";
    fs::create_directories(netlists);
    fs::copy_file(folder / "case/cell.spice", netlists / "sky130_fd_sc_hd__a21oi_2.rc.spice",
                  fs::copy_options::overwrite_existing);
    LoadDelayDeckInputs inputs;
    inputs.template_text = read_deck_template(CT_SOURCE_DIR "/decks/load_delay.sp");
    inputs.state = {"B1", "Y", TimingSense::negative_unate, {{"A1", false}, {"A2", true}}};
    inputs.cell = "sky130_fd_sc_hd__a21oi_2";
    inputs.ports = {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
    inputs.netlist_path = (netlists / "sky130_fd_sc_hd__a21oi_2.rc.spice").string();
    inputs.model_lib_path = (folder / "case/models/corners.lib").string();
    inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
    ct::test::set_kit_thresholds(inputs.header);
    inputs.slews_ns = {0.01, 0.0531329};
    inputs.loads_pf = {0.0005, 0.0031763};
    inputs.settings = {0.2, 2.0, 4.0, 40.0, 0.02, 0.5, 1.0, 3};
    return write_load_delay_deck(inputs);
  }
  std::string checkout_key(const std::string& deck, const fs::path& root) {
    Cache cache((folder / "store").string(), "ngspice", false, root.string());
    return cache.key(deck, (root / "build/run").string(), "set ngbehavior=hsa\n");
  }
};

}  // namespace

TEST_F(CacheTest, SameInputsSameKey) {
  const std::string key = key_of("top.sp");
  EXPECT_EQ(key.size(), 32u);
  EXPECT_EQ(key, key_of("top.sp"));
}

TEST_F(CacheTest, EditTwoLevelsDeepIsAMiss) {
  const std::string before = key_of("top.sp");
  append("models/level1/level2/deep_tt.spice", ".param resistor_scale_2 = 1.0\n");
  EXPECT_NE(before, key_of("top.sp"));
}

TEST_F(CacheTest, EditOfDeckSpiceinitOrIncludeIsAMiss) {
  const std::string before = key_of("top.sp");
  EXPECT_NE(before, key_of("top.sp", "set ngbehavior=hs\n"));
  append("cell.spice", "* one more comment\n");
  EXPECT_NE(before, key_of("top.sp"));
}

TEST_F(CacheTest, EditOutsideTheSectionIsAHit) {
  const std::string before = key_of("top.sp");
  append("models/level1/params_ss.spice", ".param corner_scale_2 = 1.2\n");
  append("unrelated.spice", ".param unrelated_2 = 2\n");
  EXPECT_EQ(before, key_of("top.sp"));
}

TEST_F(CacheTest, EditOfTheSectionFileItselfIsAMiss) {
  const std::string before = key_of("top.sp");
  append("models/corners.lib", "* a comment after the sections\n");
  EXPECT_NE(before, key_of("top.sp"));
}

TEST_F(CacheTest, MissingIncludeFails) {
  EXPECT_THROW(key_of("missing_include.sp"), Error);
  fs::remove(folder / "case" / "models/level1/level2/deep_tt.spice");
  EXPECT_THROW(key_of("top.sp"), Error);
}

TEST_F(CacheTest, MissingSectionFails) { EXPECT_THROW(key_of("missing_section.sp"), Error); }

TEST_F(CacheTest, IncludeCycleFails) {
  append("cell.spice", ".include \"cell.spice\"\n");
  EXPECT_THROW(key_of("top.sp"), Error);
}

// The decks differ only in the checkout root; the netlists are equal
TEST_F(CacheTest, TwoCheckoutsGiveOneKey) {
  const fs::path first = folder / "clone_a", second = folder / "clone_b/deeper/x";
  const std::string first_deck = checkout_deck(first), second_deck = checkout_deck(second);
  ASSERT_NE(first_deck, second_deck);
  ASSERT_NE(first_deck.find(".include \"" + first.string() + "/build/netlists/"), std::string::npos);
  EXPECT_EQ(checkout_key(first_deck, first), checkout_key(second_deck, second));
  EXPECT_NE(checkout_key(first_deck, "/"), checkout_key(second_deck, "/"));
}

// The flow's cache, run from the first checkout, against a cache rooted at
// the second. The current folder is put back, since every test of one
// process shares it.
TEST_F(CacheTest, FlowCacheIsRootedAtTheCurrentFolder) {
  const fs::path first = folder / "clone_a", second = folder / "clone_b/deeper/x";
  const std::string first_deck = checkout_deck(first), second_deck = checkout_deck(second);
  const fs::path current = fs::current_path();
  fs::current_path(first);
  std::string first_key, cache_folder;
  try {
    Cache cache = checkout_cache("build", "ngspice", false);
    first_key = cache.key(first_deck, (first / "build/run").string(), "set ngbehavior=hsa\n");
    cache_folder = cache.folder();
  } catch (...) {
    fs::current_path(current);
    throw;
  }
  fs::current_path(current);
  EXPECT_EQ(cache_folder, "build/cache");
  EXPECT_EQ(first_key, checkout_key(second_deck, second));
}

TEST_F(CacheTest, OtherNetlistInTheSecondCheckoutIsAMiss) {
  const fs::path first = folder / "clone_a", second = folder / "clone_b/deeper/x";
  const std::string first_deck = checkout_deck(first), second_deck = checkout_deck(second);
  std::ofstream(second / "build/netlists/sky130_fd_sc_hd__a21oi_2.rc.spice", std::ios::app) << "* one more comment\n";
  EXPECT_NE(checkout_key(first_deck, first), checkout_key(second_deck, second));
}

TEST_F(CacheTest, RootOnlyAsAWholeFolder) {
  const std::string deck = ".include \"/tmp/a/n.spice\"\n";
  EXPECT_EQ(text_without_root(deck, "/tmp/a"), ".include \"<checkout>/n.spice\"\n");
  EXPECT_EQ(text_without_root(deck, "/tmp/a/"), ".include \"<checkout>/n.spice\"\n");
  EXPECT_EQ(text_without_root("cd /tmp/a\n.include /tmp/a", "/tmp/a"), "cd <checkout>\n.include <checkout>");
  EXPECT_EQ(text_without_root(".include '/tmp/a' /tmp/a/b", "/tmp/a"), ".include '<checkout>' <checkout>/b");

  // A longer name that starts or ends with the root is kept
  for (const std::string kept : {".include \"/tmp/ab/n.spice\"\n", ".include \"/x/tmp/a/n.spice\"\n",
                                 "/tmp/ab /tmp/a.spice /tmp/a_old/n.spice"})
    EXPECT_EQ(text_without_root(kept, "/tmp/a"), kept);
}

TEST_F(CacheTest, EmptyOrRelativeRootFails) {
  EXPECT_THROW(Cache((folder / "store").string(), "ngspice", false, ""), Error);
  EXPECT_THROW(Cache((folder / "store").string(), "ngspice", false, "build"), Error);
  EXPECT_THROW(text_without_root(".include \"n.spice\"\n", "tmp/a"), Error);
}

TEST_F(CacheTest, StoreThenLookupAndFreshBypass) {
  Cache cache((folder / "store").string(), "ngspice", false, folder.string());
  const std::string key = cache.key(read("top.sp"), (folder / "case").string(), "");
  EXPECT_FALSE(cache.lookup(key).has_value());
  cache.store(key, "CT slew_ns=0.01 load_pf=0.0005\n");
  ASSERT_TRUE(cache.lookup(key).has_value());
  EXPECT_EQ(*cache.lookup(key), "CT slew_ns=0.01 load_pf=0.0005\n");
  EXPECT_TRUE(fs::exists(folder / "store" / (key + ".out")));
  Cache fresh((folder / "store").string(), "ngspice", true, folder.string());
  EXPECT_FALSE(fresh.lookup(key).has_value());
}

TEST_F(CacheTest, SimulatorVersionLine) {
  EXPECT_NE(simulator_version_line("ngspice").find("ngspice-"), std::string::npos);
  EXPECT_THROW(simulator_version_line(folder.string() + "/no_such_simulator"), Error);
  Cache cache((folder / "store").string(), folder.string() + "/no_such_simulator", false, folder.string());
  EXPECT_THROW(cache.key(read("top.sp"), (folder / "case").string(), ""), Error);
}
