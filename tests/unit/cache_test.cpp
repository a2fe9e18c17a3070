// ---------------------------------------------------------------------------
// cache_test.cpp - session cache key and store cases
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "core/types.h"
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
    Cache cache((folder / "store").string(), "ngspice", false);
    return cache.key(read(deck_name), (folder / "case").string(), spiceinit);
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

TEST_F(CacheTest, StoreThenLookupAndFreshBypass) {
  Cache cache((folder / "store").string(), "ngspice", false);
  const std::string key = cache.key(read("top.sp"), (folder / "case").string(), "");
  EXPECT_FALSE(cache.lookup(key).has_value());
  cache.store(key, "CT slew_ns=0.01 load_pf=0.0005\n");
  ASSERT_TRUE(cache.lookup(key).has_value());
  EXPECT_EQ(*cache.lookup(key), "CT slew_ns=0.01 load_pf=0.0005\n");
  EXPECT_TRUE(fs::exists(folder / "store" / (key + ".out")));
  Cache fresh((folder / "store").string(), "ngspice", true);
  EXPECT_FALSE(fresh.lookup(key).has_value());
}

TEST_F(CacheTest, SimulatorVersionLine) {
  EXPECT_NE(simulator_version_line("ngspice").find("ngspice-"), std::string::npos);
  EXPECT_THROW(simulator_version_line(folder.string() + "/no_such_simulator"), Error);
  Cache cache((folder / "store").string(), folder.string() + "/no_such_simulator", false);
  EXPECT_THROW(cache.key(read("top.sp"), (folder / "case").string(), ""), Error);
}
