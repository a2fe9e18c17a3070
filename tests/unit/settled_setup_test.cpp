// ---------------------------------------------------------------------------
// settled_setup_test.cpp - set_up_cell on settled delay grids
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "flow/characterise.h"
#include "measure/refine.h"
#include "netlist/subckt_reader.h"
#include "spec/defaults.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

const std::string cell = "sky130_fd_sc_hd__a21oi_2";
const std::string defaults_file = CT_SOURCE_DIR "/spec/defaults.toml";
const std::string cell_file = CT_SOURCE_DIR "/tests/cases/spec/cell_a21oi_2_unsettled.toml";

std::string index_text(const std::vector<double>& index) {
  std::string text;
  for (double value : index) text += (text.empty() ? "" : ", ") + fmt::format("{}", value);
  return "[" + text + "]";
}

std::string entry_text(const std::string& kind, const std::string& related_pin, const ct::Grid& grid) {
  return fmt::format("[[settled_delay_grid]]\ncorner      = \"tt_025C_1v80\"\nkind        = \"{}\"\n"
                     "related_pin = \"{}\"\npin         = \"Y\"\nindex_1     = {}\nindex_2     = {}\n",
                     kind, related_pin, index_text(grid.input_transition_ns), index_text(grid.output_load_pf));
}

// a21oi_2 from the kit's netlist, with an override file of settled grids
class SettledSetup : public ct::test::FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    const std::string kit_spice = ct::read_defaults({defaults_file}).kit.library_path() + "/spice/sky130_fd_sc_hd.spice";
    fs::create_directories(folder / "build/netlists");
    ct::test::write_text(folder / "build/netlists", cell + ".plain.spice",
                         ct::subckt_text(ct::read_subckt(kit_spice, cell)));
    ct::test::write_text(folder / "build/netlists", cell + ".netlist.json", "{\"area_um2\": 8.7584}\n");
    options.cell = cell;
    options.corner = "tt_025C_1v80";
    options.kind = "plain";
    options.corners_file = CT_SOURCE_DIR "/corners.toml";
    options.build_root = (folder / "build").string();
    options.control_files = {defaults_file, cell_file};
    shipped = ct::set_up_cell(options).request.grids.at({"A1", "Y"});
  }

  ct::CellSetup set_up(const std::string& override_text) {
    ct::CharacteriseOptions settled = options;
    settled.control_files.push_back(write_text("settled.toml", override_text));
    return ct::set_up_cell(settled);
  }

  ct::CharacteriseOptions options;
  ct::Grid shipped;
};

}  // namespace

TEST_F(SettledSetup, ShippedGridWithoutSettledOne) {
  ASSERT_GE(shipped.input_transition_ns.size(), 2u);
  const ct::CellSetup setup = ct::set_up_cell(options);
  EXPECT_EQ(shipped.input_transition_ns, setup.grid_cell.grid("Y", "A1").input_transition_ns);
  EXPECT_EQ(shipped.output_load_pf, setup.grid_cell.grid("Y", "A1").output_load_pf);
  EXPECT_TRUE(setup.request.settled.empty());
}

TEST_F(SettledSetup, SettledGridTakesThePairsPlace) {
  const ct::Grid settled{ct::with_midpoints(shipped.input_transition_ns, {0}),
                         ct::with_midpoints(shipped.output_load_pf, {1})};
  // The rc entry is of another kind and stays unused in a plain run
  const ct::CellSetup setup = set_up(entry_text("plain", "A1", settled) + entry_text("rc", "B1", settled));
  EXPECT_EQ(setup.request.grids.at({"A1", "Y"}).input_transition_ns, settled.input_transition_ns);
  EXPECT_EQ(setup.request.grids.at({"A1", "Y"}).output_load_pf, settled.output_load_pf);
  EXPECT_EQ(setup.request.settled, (std::set<std::pair<std::string, std::string>>{{"A1", "Y"}}));
  EXPECT_EQ(setup.request.grids.at({"B1", "Y"}).input_transition_ns,
            setup.grid_cell.grid("Y", "B1").input_transition_ns);
}

TEST_F(SettledSetup, GridThatDoesNotSpanTheShippedEndsFails) {
  // Without the last slew, without the first load, and with every point inside
  ct::Grid short_slews = shipped;
  short_slews.input_transition_ns.pop_back();
  ct::Grid short_loads = shipped;
  short_loads.output_load_pf.erase(short_loads.output_load_pf.begin());
  ct::Grid inside = shipped;
  inside.input_transition_ns = ct::interval_midpoints(shipped.input_transition_ns);
  const std::pair<ct::Grid, std::string> cases[] = {
      {short_slews, fmt::format("index_1 does not hold the shipped grid's end {:g}", shipped.input_transition_ns.back())},
      {short_loads, fmt::format("index_2 does not hold the shipped grid's end {:g}", shipped.output_load_pf.front())},
      {inside, fmt::format("index_1 does not hold the shipped grid's end {:g}", shipped.input_transition_ns.front())}};
  for (const auto& [grid, expected] : cases)
    ct::test::expect_error([&] { set_up(entry_text("plain", "A1", grid)); },
                           "settled_delay_grid A1 -> Y of plain at tt_025C_1v80: " + expected);
}
