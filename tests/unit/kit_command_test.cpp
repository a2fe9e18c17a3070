// ---------------------------------------------------------------------------
// kit_command_test.cpp - kit paths of the [kit] table and the scripts
// ---------------------------------------------------------------------------
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "core/types.h"
#include "netlist/kit_command.h"
#include "spec/defaults.h"
#include "test_support.h"

using ct::test::expect_error;
using ct::test::extract_script;
using ct::test::read_text;

namespace fs = std::filesystem;

namespace {

const std::string defaults_toml = std::string(CT_SOURCE_DIR) + "/spec/defaults.toml";
const std::string nokit_toml = std::string(CT_SOURCE_DIR) + "/tests/cases/spec/defaults_nokit.toml";
const std::string cell = "sky130_fd_sc_hd__a21oi_2";

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw ct::Error("PDK_ROOT is not set");
  return root;
}

// Parses `words` after "celltiming kit" with a fresh subcommand
void run_kit(std::vector<std::string> words) {
  words.insert(words.begin(), {"celltiming", "kit"});
  ct::test::run_command_line(ct::add_kit_subcommand, words);
}

class KitFolder : public ct::test::FolderTest {
 protected:
  // A made-up PDK root holding a nokit folder with the library folder and,
  // when asked, the model library; returns the control file naming it
  std::string nokit_root(bool model_library) {
    fs::create_directories(folder / "nokit/libs.ref/sky130_fd_sc_hd");
    if (model_library) {
      fs::create_directories(folder / "nokit/libs.tech/combined");
      write_text("nokit/libs.tech/combined/sky130.lib.spice", "* empty\n");
    }
    return write_text("root.toml", "[kit]\npdk_root = \"" + folder.string() + "\"\n");
  }

  // Runs `command` in the folder; returns its exit code and keeps its
  // output in `output`
  int run(const std::string& command) {
    const int status = std::system(("cd '" + folder.string() + "' && " + command + " >out 2>&1").c_str());
    output = read_text((folder / "out").string());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  }

  std::string output;
};

class KitFile : public KitFolder {};
class KitScripts : public KitFolder {};

}  // namespace

// Kit files
TEST_F(KitFile, ProjectKitPaths) {
  const ct::KitSettings kit = ct::read_defaults({defaults_toml}).kit;
  const std::string root = pdk_root();
  EXPECT_EQ(ct::kit_file(kit, "pdk_root", ""), root);
  EXPECT_EQ(ct::kit_file(kit, "magicrc", ""), root + "/sky130A/libs.tech/magic/sky130A.magicrc");
  EXPECT_EQ(ct::kit_file(kit, "mag", cell), root + "/sky130A/libs.ref/sky130_fd_sc_hd/mag/" + cell + ".mag");
  EXPECT_EQ(ct::kit_file(kit, "model_lib", ""), root + "/sky130A/libs.tech/combined/sky130.lib.spice");
}

TEST_F(KitFile, UnknownNameOrMagWithoutCellFails) {
  const ct::KitSettings kit = ct::read_defaults({defaults_toml}).kit;
  expect_error([&] { ct::kit_file(kit, "techfile", ""); }, "unknown kit file 'techfile'");
  expect_error([&] { ct::kit_file(kit, "mag", ""); }, "needs a cell");
  expect_error([&] { ct::kit_file(kit, "mag", "sky130_fd_sc_hd__absent_1"); },
               "no layout " + pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__absent_1.mag");
}

TEST_F(KitFile, NokitWithoutFolderNamesIt) {
  expect_error([&] { run_kit({"magicrc", defaults_toml, nokit_toml}); },
               "kit nokit not found: no folder " + pdk_root() + "/nokit");
}

TEST_F(KitFile, NokitFolderNamesEachMissingFile) {
  const std::string root_toml = nokit_root(true);
  expect_error([&] { run_kit({"magicrc", defaults_toml, root_toml, nokit_toml}); },
               "no Magic startup file " + (folder / "nokit/libs.tech/magic/nokit.magicrc").string());
  expect_error([&] { run_kit({"mag", "-c", cell, defaults_toml, root_toml, nokit_toml}); },
               "no layout " + (folder / "nokit/libs.ref/sky130_fd_sc_hd/mag").string() + "/" + cell + ".mag");
}

TEST_F(KitFile, MissingModelLibraryNamesIt) {
  const std::string root_toml = nokit_root(false);
  expect_error([&] { run_kit({"pdk_root", defaults_toml, root_toml, nokit_toml}); },
               "no model library file " + (folder / "nokit/libs.tech/combined/sky130.lib.spice").string());
}

// Scripts
TEST_F(KitScripts, NameNoKitPath) {
  for (const std::string name : {"extract.sh", "extract_rc.tcl", "check_op.sh"}) {
    const std::string text = read_text(std::string(CT_SOURCE_DIR) + "/extract/" + name);
    EXPECT_EQ(text.find("sky130A"), std::string::npos) << name;
    EXPECT_EQ(text.find("libs.ref"), std::string::npos) << name;
    EXPECT_EQ(text.find("libs.tech"), std::string::npos) << name;
  }
}

TEST_F(KitScripts, ExtractNokitNamesMissingFolder) {
  EXPECT_EQ(run(extract_script("extract.sh") + " " + cell + " rc '" + defaults_toml + "' '" + nokit_toml + "'"), 2);
  EXPECT_NE(output.find("kit nokit not found: no folder " + pdk_root() + "/nokit"), std::string::npos) << output;
  EXPECT_FALSE(fs::exists(folder / "build/extract"));
}

TEST_F(KitScripts, ExtractNokitNamesMissingMagicrc) {
  const std::string root_toml = nokit_root(true);
  EXPECT_EQ(run(extract_script("extract.sh") + " " + cell + " c '" + defaults_toml + "' '" + root_toml + "' '" +
                nokit_toml + "'"),
            2);
  EXPECT_NE(output.find("no Magic startup file " + (folder / "nokit/libs.tech/magic/nokit.magicrc").string()),
            std::string::npos)
      << output;
  EXPECT_FALSE(fs::exists(folder / "build/extract"));
}

TEST_F(KitScripts, CheckOpNokitNamesMissingModelLibrary) {
  const std::string root_toml = nokit_root(false);
  EXPECT_EQ(run(extract_script("check_op.sh") + " " + cell + " rc '" + defaults_toml + "' '" + root_toml + "' '" +
                nokit_toml + "'"),
            2);
  EXPECT_NE(output.find("no model library file " + (folder / "nokit/libs.tech/combined/sky130.lib.spice").string()),
            std::string::npos)
      << output;
}

TEST_F(KitScripts, MissingBinaryFails) {
  for (const std::string name : {"extract.sh", "check_op.sh"}) {
    SCOPED_TRACE(name);
    EXPECT_EQ(run("CELLTIMING='" + (folder / "no_celltiming").string() + "' '" + CT_SOURCE_DIR + "/extract/" + name +
                  "' " + cell + " rc"),
              2);
    EXPECT_NE(output.find("no celltiming binary " + (folder / "no_celltiming").string()), std::string::npos)
        << output;
  }
}
