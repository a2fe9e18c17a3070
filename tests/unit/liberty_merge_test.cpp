// ---------------------------------------------------------------------------
// liberty_merge_test.cpp - merge of one-cell libraries and pending rows
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>

#include "core/types.h"
#include "db/database.h"
#include "liberty/merge.h"
#include "liberty/parser.h"
#include "liberty/pending.h"
#include "liberty/signoff_config.h"
#include "liberty/writer.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

ct::Corner corner(const std::string& name, double vdd_v, double temperature_c) {
  ct::Corner result;
  result.name = name;
  result.vdd_v = vdd_v;
  result.temperature_c = temperature_c;
  return result;
}

// Inverter-like cell with made-up tables of rows x columns
ct::CellModel made_up_cell(const std::string& name, std::size_t rows, std::size_t columns) {
  ct::Table2D table;
  for (std::size_t i = 0; i < rows; ++i) table.index_1.push_back(0.01 * (i + 1));
  for (std::size_t j = 0; j < columns; ++j) table.index_2.push_back(0.001 * (j + 1));
  for (std::size_t i = 0; i < rows * columns; ++i) table.values.push_back(0.02 + 0.001 * i);
  ct::TimingGroup timing;
  timing.related_pin = "A";
  timing.timing_sense = ct::TimingSense::negative_unate;
  for (const char* table_name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    timing.tables[table_name] = table;
  ct::CellModel cell;
  cell.name = name;
  cell.area_um2 = 3.75;
  cell.pg_pins = {{"VPWR", "primary_power", "VPWR"}, {"VGND", "primary_ground", "VGND"}};
  ct::PinModel input;
  input.name = "A";
  input.direction = "input";
  input.max_transition_ns = 1.5;
  input.rise_capacitance_pf = 0.0016;
  input.fall_capacitance_pf = 0.0014;
  input.capacitance_pf = 0.0015;
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!A";
  output.max_transition_ns = 1.5;
  output.max_capacitance_pf = table.index_2.back();
  output.timing = {timing};
  cell.pins = {input, output};
  return cell;
}

// Worst miss of a made-up run: 6 ps off against a 1.6 ps threshold (bound 2 ps)
ct::MidpointCheck made_up_miss() {
  ct::MidpointCheck check;
  check.related_pin = "A";
  check.output_pin = "Y";
  check.table = "cell_fall";
  check.slew_ns = 0.075;
  check.load_pf = 0.0125;
  check.table_ns = 0.026;
  check.direct_ns = 0.020;
  check.allowed_ns = 0.0016;
  check.round = 3;
  return check;
}

// Scratch folder of one test, with the writes and the request of a merge
class LibertyMerge : public ct::test::FolderTest {
 protected:
  // Netlist kind of the cells that write_cell writes and request merges:
  // "own" in folder/db into folder/merged.lib, any other kind K in
  // folder/db_K into folder/build/lib/K/tt_025C_1v80.lib
  std::string kind = "own";

  fs::path database_folder() const { return kind == "own" ? folder / "db" : folder / ("db_" + kind); }

  std::string output_path() const {
    return (kind == "own" ? folder / "merged.lib" : folder / "build" / "lib" / kind / "tt_025C_1v80.lib").string();
  }

  // One-cell Liberty, and the cell's database in folder/db as a run writes it
  std::string write_cell(const std::string& file, const ct::CellModel& cell,
                         const ct::Corner& at = corner("tt_025C_1v80", 1.8, 25), bool missed = false) {
    std::string path = (folder / file).string();
    fs::create_directories(database_folder());
    ct::write_cell_liberty(path, "one_" + cell.name, "command: liberty_merge_test",
                           ct::test::made_up_header(), at, cell);
    ct::CellRecord record;
    record.cell = cell.name;
    record.kind = kind;
    record.corner = at;
    record.provenance = "command: liberty_merge_test";
    record.model = cell;
    record.missed = missed;
    if (missed) {
      record.miss_check = "midpoint";
      record.worst_miss = made_up_miss();
      record.worst_miss_bound_ns = 0.002;
    }
    ct::write_database(record, database_path(cell.name));
    return path;
  }

  std::string database_path(const std::string& cell) { return (database_folder() / (cell + ".json")).string(); }

  ct::MergeRequest request(std::vector<std::string> inputs, const std::string& pending = "") {
    ct::MergeRequest merge;
    merge.kind = kind;
    merge.corner = "tt_025C_1v80";
    merge.pending_path = pending;
    merge.database_folder = database_folder().string();
    merge.output_path = output_path();
    merge.input_paths = std::move(inputs);
    merge.provenance = "command: liberty_merge_test";
    return merge;
  }

  // signoff/NAME.toml whose one corner judges `lib`, a path under the
  // folder, as the project's configurations name build/lib/KIND/CORNER.lib
  std::string write_configuration(const std::string& name, const std::string& lib,
                                  const std::string& netlist_kind = "own", const std::string& corner = "tt_025C_1v80") {
    fs::create_directories(folder / "signoff");
    std::string text = "kind = \"models\"\nkit = \"sky130hd\"\n\n[[corner]]\nname = \"" + corner + "\"\n";
    if (!lib.empty()) text += "lib = [\"" + lib + "\"]\n";
    text += "\n[library]\ncells = [\"cell_a\"]\n";
    if (netlist_kind != "plain") text += "netlist = \"build/netlists/{cell}." + netlist_kind + ".spice\"\n";
    return write_text("signoff/" + name + ".toml", text);
  }

  // signoff/pending, beside configuration `own`, which writes merged.lib,
  // and ci_rc, which writes another library
  std::string write_pending(const std::string& text) {
    write_configuration("own", "merged.lib");
    write_configuration("ci_rc", "build/lib/rc/tt_025C_1v80.lib", "rc");
    return write_text("signoff/pending", text);
  }

  std::vector<std::string> merged_cells() {
    ct::LibertyGroup library = ct::read_liberty_file((folder / "merged.lib").string());
    std::vector<std::string> names;
    for (const ct::LibertyGroup* cell : library.find_groups("cell")) names.push_back(cell->name());
    return names;
  }
};

}  // namespace

TEST_F(LibertyMerge, MergesCellsAndTemplates) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 7, 7));
  std::string b = write_cell("b.lib", made_up_cell("cell_b", 7, 7));
  std::string c = write_cell("c.lib", made_up_cell("cell_c", 2, 3));
  ct::MergeResult result = ct::merge_liberty_files(request({a, b, c}));
  EXPECT_TRUE(result.written);
  EXPECT_EQ(merged_cells(), (std::vector<std::string>{"cell_a", "cell_b", "cell_c"}));
  ct::LibertyGroup library = ct::read_liberty_file((folder / "merged.lib").string());
  EXPECT_EQ(library.name(), "celltiming_own_tt_025C_1v80");
  EXPECT_EQ(library.find_groups("lu_table_template").size(), 2u);
  EXPECT_EQ(library.find_groups("operating_conditions").size(), 1u);
  int maps = 0;
  for (const auto& attribute : library.attributes) maps += attribute.name == "voltage_map";
  EXPECT_EQ(maps, 2);
}

TEST_F(LibertyMerge, NameOptionNamesLibrary) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  ct::MergeRequest merge = request({a});
  merge.library_name = "sky130_fd_sc_hd_celltiming";
  ct::merge_liberty_files(merge);
  EXPECT_EQ(ct::read_liberty_file(merge.output_path).name(), "sky130_fd_sc_hd_celltiming");
}

TEST_F(LibertyMerge, DisagreeingHeadersFail) {
  std::string typical = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string hot =
      write_cell("b.lib", made_up_cell("cell_b", 2, 2), corner("tt_025C_1v80", 1.8, 26));
  // In both orders; the message names the attribute and both files
  for (const auto& inputs : {std::vector<std::string>{typical, hot},
                             std::vector<std::string>{hot, typical}}) {
    try {
      ct::merge_liberty_files(request(inputs));
      ADD_FAILURE() << "no error";
    } catch (const ct::Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("nom_temperature"), std::string::npos) << message;
      EXPECT_NE(message.find("a.lib"), std::string::npos) << message;
      EXPECT_NE(message.find("b.lib"), std::string::npos) << message;
    }
  }
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, MissingVoltageMapFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  ct::CellModel with_well = made_up_cell("cell_b", 2, 2);
  with_well.pg_pins.push_back({"VPB", "nwell", "VPB"});
  std::string b = write_cell("b.lib", with_well);
  try {
    ct::merge_liberty_files(request({a, b}));
    ADD_FAILURE() << "no error";
  } catch (const ct::Error& error) {
    EXPECT_NE(std::string(error.what()).find("voltage_map(VPB)"), std::string::npos)
        << error.what();
  }
}

TEST_F(LibertyMerge, OperatingConditionsDifferFail) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string changed = ct::test::read_text(a);
  std::size_t at = changed.find("    voltage : 1.8;");
  ASSERT_NE(at, std::string::npos);
  changed.replace(at, 18, "    voltage : 1.7;");
  const std::string old_cell = "cell (\"cell_a\")";
  changed.replace(changed.find(old_cell), old_cell.size(), "cell (\"cell_b\")");
  std::string b = write_text("b.lib", changed);
  for (const auto& inputs : {std::vector<std::string>{a, b}, std::vector<std::string>{b, a}}) {
    try {
      ct::merge_liberty_files(request(inputs));
      ADD_FAILURE() << "no error";
    } catch (const ct::Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("operating_conditions(tt_025C_1v80) differs"), std::string::npos)
          << message;
    }
  }
}

TEST_F(LibertyMerge, TemplateOfOneNameTwoSizesFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string b_path = write_cell("b.lib", made_up_cell("cell_b", 2, 3));
  // Give the 2 x 3 template the name of the 2 x 2 one
  std::string text = ct::test::read_text(b_path);
  for (std::size_t at; (at = text.find("delay_template_2x3")) != std::string::npos;)
    text.replace(at, 18, "delay_template_2x2");
  std::string b = write_text("b_renamed.lib", text);
  for (const auto& inputs : {std::vector<std::string>{a, b}, std::vector<std::string>{b, a}}) {
    try {
      ct::merge_liberty_files(request(inputs));
      ADD_FAILURE() << "no error";
    } catch (const ct::Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("delay_template_2x2"), std::string::npos) << message;
      EXPECT_NE(message.find("2 x 3"), std::string::npos) << message;
    }
  }
}

TEST_F(LibertyMerge, SameCellTwiceFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string b = write_cell("b.lib", made_up_cell("cell_a", 2, 2));
  EXPECT_THROW(ct::merge_liberty_files(request({a, b})), ct::Error);
}

TEST_F(LibertyMerge, PresentRowRemovesExactlyThatCell) {
  std::string a = write_cell("a.lib", made_up_cell("sky130_fd_sc_hd__a21oi_2", 2, 2));
  std::string b = write_cell("b.lib", made_up_cell("sky130_fd_sc_hd__a21oi_1", 2, 2));
  std::string c = write_cell("c.lib", made_up_cell("sky130_fd_sc_hd__mux2_8", 2, 2));
  std::string pending = write_pending("# rows of the project\n"
                                      "\n"
                                      "own:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present  "
                                      "delay above kit by 30 %\n"
                                      "*:liberty:sky130_fd_sc_hd__mux2_8/ss_100C_1v60/present  "
                                      "other corner\n"
                                      "own:spice:sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/deck  "
                                      "other area\n");
  ct::MergeResult result = ct::merge_liberty_files(request({a, b, c}, pending));
  EXPECT_TRUE(result.written);
  EXPECT_EQ(merged_cells(),
            (std::vector<std::string>{"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2_8"}));
  EXPECT_EQ(result.left_out, (std::vector<std::string>{"sky130_fd_sc_hd__a21oi_2"}));
}

TEST_F(LibertyMerge, StarRowRemovesCell) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string b = write_cell("b.lib", made_up_cell("cell_b", 2, 2));
  std::string pending = write_pending("*:liberty:cell_b/tt_025C_1v80/present  why\n");
  ct::merge_liberty_files(request({a, b}, pending));
  EXPECT_EQ(merged_cells(), (std::vector<std::string>{"cell_a"}));
}

TEST_F(LibertyMerge, CornerRowWritesNothing) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string pending =
      write_pending("own:liberty:tt_025C_1v80/present  corner not characterised yet\n");
  ct::MergeResult result = ct::merge_liberty_files(request({a}, pending));
  EXPECT_FALSE(result.written);
  EXPECT_NE(result.message.find("tt_025C_1v80"), std::string::npos);
  EXPECT_NE(result.message.find("not written"), std::string::npos);
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, UnparsedPendingLineFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  for (const char* line : {"no_colons_here  reason\n",
                           "own:liberty:cell_a/tt_025C_1v80/present\n",
                           "own::cell_a/tt_025C_1v80/present  empty area\n",
                           "own:liberty:cell_a/tt_025C_1v80/absent  unknown status\n",
                           "own:liberty:a/b/c/present  too many parts\n",
                           "own:liberty:x:y  four parts\n"}) {
    std::string pending = write_pending(line);
    EXPECT_THROW(ct::merge_liberty_files(request({a}, pending)), ct::Error) << line;
  }
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, RowsOfOtherChecksAreKeptOut) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string pending = write_pending(
                                      "ci_rc:arcs  capacitance not measured yet\n"
                                      "sow:cell/cell_a  not characterised at another corner\n"
                                      "ci_rc:liberty:cell_a/ss_100C_1v60/present  other corner\n");
  ct::MergeResult result = ct::merge_liberty_files(request({a}, pending));
  EXPECT_TRUE(result.written);
  EXPECT_TRUE(result.left_out.empty());
}

TEST_F(LibertyMerge, MissingPendingFileFailsOnlyWhenGiven) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  EXPECT_THROW(ct::merge_liberty_files(request({a}, (folder / "no_pending").string())), ct::Error);
  EXPECT_TRUE(ct::merge_liberty_files(request({a})).written);
}

TEST_F(LibertyMerge, MissingOrGarbledInputFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  EXPECT_THROW(ct::merge_liberty_files(request({a, (folder / "none.lib").string()})), ct::Error);
  std::string garbled = write_text("garbled.lib", "library (x) {\n  cell (y) {\n");
  EXPECT_THROW(ct::merge_liberty_files(request({a, garbled})), ct::Error);
  std::string empty = write_text("empty.lib", "library (x) {\n}\n");
  EXPECT_THROW(ct::merge_liberty_files(request({a, empty})), ct::Error);
}

TEST_F(LibertyMerge, MissedCellWithoutPresentRowFails) {
  std::string a = write_cell("a.lib", made_up_cell("sky130_fd_sc_hd__a21oi_2", 2, 2),
                             corner("tt_025C_1v80", 1.8, 25), true);
  std::string b = write_cell("b.lib", made_up_cell("sky130_fd_sc_hd__a21oi_1", 2, 2));
  // A row of another corner and a row of another cell excuse nothing
  std::string pending = write_pending(
                                      "own:liberty:sky130_fd_sc_hd__a21oi_2/ss_100C_1v60/present  other corner\n"
                                      "own:liberty:sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/present  other cell\n");
  const std::string expected =
      "sky130_fd_sc_hd__a21oi_2 at tt_025C_1v80: missed the refinement threshold after round 3: A -> Y cell_fall "
      "when \"\" at slew 0.075 ns, load 0.0125 pF: table 26.00 ps, ngspice 20.00 ps, bound 2.00 ps";
  for (const auto& inputs : {std::vector<std::string>{a, b}, std::vector<std::string>{b, a}}) {
    ct::test::expect_error([&] { ct::merge_liberty_files(request(inputs, pending)); }, expected);
    ct::test::expect_error([&] { ct::merge_liberty_files(request(inputs)); }, expected);
  }
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

// A missed constraint table makes the cell a measured miss as a missed
// delay table does, with its own miss named
TEST_F(LibertyMerge, MissedConstraintTableFailsWithoutPresentRow) {
  std::string a = write_cell("a.lib", made_up_cell("sky130_fd_sc_hd__dfrtp_4", 2, 2));
  ct::CellRecord record = ct::read_database(database_path("sky130_fd_sc_hd__dfrtp_4"));
  ct::ConstraintTableRecord table;
  table.pin = "D";
  table.related_pin = "CLK";
  table.timing_type = "hold_rising";
  table.constraint = "fall_constraint";
  table.liberty_criterion = "pushout";
  table.missed = true;
  table.miss = "D hold_rising fall_constraint: the judging pair (0.3, 0.2) ns misses by 5.01 ps";
  record.constraint_tables.push_back(table);
  ct::write_database(record, database_path("sky130_fd_sc_hd__dfrtp_4"));
  ct::test::expect_error([&] { ct::merge_liberty_files(request({a})); },
                         "sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80: D hold_rising fall_constraint: the judging pair");
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, EveryMissedCellIsNamed) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2), corner("tt_025C_1v80", 1.8, 25), true);
  std::string b = write_cell("b.lib", made_up_cell("cell_b", 2, 2), corner("tt_025C_1v80", 1.8, 25), true);
  const std::string message = ct::test::failure_of([&] { ct::merge_liberty_files(request({a, b})); });
  EXPECT_NE(message.find("cell_a at tt_025C_1v80: missed"), std::string::npos) << message;
  EXPECT_NE(message.find("cell_b at tt_025C_1v80: missed"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, MissedCellWithPresentRowIsLeftOut) {
  std::string a = write_cell("a.lib", made_up_cell("sky130_fd_sc_hd__a21oi_2", 2, 2),
                             corner("tt_025C_1v80", 1.8, 25), true);
  std::string b = write_cell("b.lib", made_up_cell("sky130_fd_sc_hd__a21oi_1", 2, 2));
  std::string pending = write_pending(
                                      "own:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present  "
                                      "midpoint error above the bound at the largest slews\n");
  ct::MergeResult result = ct::merge_liberty_files(request({a, b}, pending));
  EXPECT_TRUE(result.written);
  EXPECT_EQ(merged_cells(), (std::vector<std::string>{"sky130_fd_sc_hd__a21oi_1"}));
  EXPECT_EQ(result.left_out, (std::vector<std::string>{"sky130_fd_sc_hd__a21oi_2"}));
  EXPECT_NE(result.message.find("left out sky130_fd_sc_hd__a21oi_2 (midpoint error above the bound at the largest "
                                "slews), which missed the refinement threshold after round 3"),
            std::string::npos)
      << result.message;
}

TEST_F(LibertyMerge, MissedFlagGarbledFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string text = ct::test::read_text(database_path("cell_a"));
  const std::string flag = "\"missed\": false";
  ASSERT_NE(text.find(flag), std::string::npos) << text;
  text.replace(text.find(flag), flag.size(), "\"missed\": \"no\"");
  write_text("db/cell_a.json", text);
  ct::test::expect_error([&] { ct::merge_liberty_files(request({a})); }, "type must be boolean");
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, MissingDatabaseFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  std::string b = write_cell("b.lib", made_up_cell("cell_b", 2, 2));
  fs::remove(database_path("cell_b"));
  ct::test::expect_error([&] { ct::merge_liberty_files(request({a, b})); }, "cell_b.json");
  ct::MergeRequest without_folder = request({a});
  without_folder.database_folder.clear();
  ct::test::expect_error([&] { ct::merge_liberty_files(without_folder); }, "no database folder");
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST_F(LibertyMerge, DatabaseOfOtherKindOrCornerFails) {
  std::string a = write_cell("a.lib", made_up_cell("cell_a", 2, 2));
  ct::MergeRequest other_kind = request({a});
  other_kind.kind = "plain";
  ct::test::expect_error([&] { ct::merge_liberty_files(other_kind); }, "holds cell_a kind own at tt_025C_1v80");
  std::string b = write_cell("b.lib", made_up_cell("cell_b", 2, 2), corner("ss_100C_1v60", 1.8, 25));
  ct::test::expect_error([&] { ct::merge_liberty_files(request({b})); }, "holds cell_b kind own at ss_100C_1v60");
  EXPECT_FALSE(fs::exists(folder / "merged.lib"));
}

TEST(LibertyPending, ParsesRows) {
  std::vector<ct::PendingRow> rows = ct::parse_pending(
      "# comment\n\n  own:liberty:cell_a/tt_025C_1v80/present   slow   by 3 %  \n", "pending");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].name, "own");
  EXPECT_EQ(rows[0].area, "liberty");
  EXPECT_EQ(rows[0].path, "cell_a/tt_025C_1v80/present");
  EXPECT_EQ(rows[0].reason, "slow   by 3 %");
  EXPECT_EQ(rows[0].line, 3);
}

// ---------------------------------------------------------------------------
// Rows by configuration
// ---------------------------------------------------------------------------

namespace {

// cell_a and cell_b characterised in the rc and the plain kind, with the
// configurations ci_rc and ci_plain, each writing its kind's library
class LibertyMergeByConfiguration : public LibertyMerge {
 protected:
  void SetUp() override {
    LibertyMerge::SetUp();
    for (const char* each : {"rc", "plain"}) {
      kind = each;
      fs::create_directories(fs::path(output_path()).parent_path());
      inputs[kind] = {write_cell(kind + "_a.lib", made_up_cell("cell_a", 2, 2)),
                      write_cell(kind + "_b.lib", made_up_cell("cell_b", 2, 2))};
    }
    write_configuration("ci_rc", "build/lib/rc/tt_025C_1v80.lib", "rc");
    write_configuration("ci_plain", "build/lib/plain/tt_025C_1v80.lib", "plain");
  }

  ct::MergeResult merge(const std::string& merge_kind, const std::string& pending) {
    kind = merge_kind;
    return ct::merge_liberty_files(request(inputs.at(kind), pending));
  }

  // Cells that the merge of `merge_kind` keeps
  std::vector<std::string> kept(const std::string& merge_kind, const std::string& pending) {
    EXPECT_TRUE(merge(merge_kind, pending).written);
    const ct::LibertyGroup library = ct::read_liberty_file(output_path());
    std::vector<std::string> names;
    for (const ct::LibertyGroup* cell : library.find_groups("cell")) names.push_back(cell->name());
    return names;
  }

  std::map<std::string, std::vector<std::string>> inputs;  // kind -> one-cell libraries
};

using Cells = std::vector<std::string>;

}  // namespace

TEST_F(LibertyMergeByConfiguration, EachKindKeepsWhatTheOtherKindsRowDrops) {
  const std::string rc_row = "ci_rc:liberty:cell_a/tt_025C_1v80/present  rc median 10.01%\n";
  const std::string plain_row = "ci_plain:liberty:cell_b/tt_025C_1v80/present  plain median 25.01%\n";
  for (const std::string& rows : {rc_row + plain_row, plain_row + rc_row}) {
    const std::string pending = write_text("signoff/pending", rows);
    EXPECT_EQ(kept("rc", pending), (Cells{"cell_b"})) << rows;
    EXPECT_EQ(kept("plain", pending), (Cells{"cell_a"})) << rows;
  }
}

TEST_F(LibertyMergeByConfiguration, StarRowAppliesToEveryConfiguration) {
  const std::string pending = write_text("signoff/pending", "*:liberty:cell_a/tt_025C_1v80/present  why\n");
  EXPECT_EQ(kept("rc", pending), (Cells{"cell_b"}));
  EXPECT_EQ(kept("plain", pending), (Cells{"cell_b"}));
}

TEST_F(LibertyMergeByConfiguration, PatternNameAppliesToTheConfigurationsItMatches) {
  std::string pending = write_text("signoff/pending", "ci_*:liberty:cell_a/tt_025C_1v80/present  why\n");
  EXPECT_EQ(kept("rc", pending), (Cells{"cell_b"}));
  EXPECT_EQ(kept("plain", pending), (Cells{"cell_b"}));
  pending = write_text("signoff/pending", "ci_r*:liberty:cell_a/tt_025C_1v80/present  why\n");
  EXPECT_EQ(kept("rc", pending), (Cells{"cell_b"}));
  EXPECT_EQ(kept("plain", pending), (Cells{"cell_a", "cell_b"}));
}

TEST_F(LibertyMergeByConfiguration, NameWithoutConfigurationFails) {
  for (const char* row : {"ci_typo:liberty:cell_a/tt_025C_1v80/present  why\n",
                          "ci_typo:liberty:cell_a/ss_100C_1v60/present  another corner\n",
                          "sow:liberty:cell_a/tt_025C_1v80/present  the project's own name\n",
                          "nothing_*:liberty:cell_a/tt_025C_1v80/present  a pattern that matches no file\n"}) {
    const std::string pending = write_text("signoff/pending", row);
    for (const char* merge_kind : {"rc", "plain"})
      ct::test::expect_error([&] { merge(merge_kind, pending); }, "signoff configuration");
  }
  EXPECT_FALSE(fs::exists(output_path()));
}

TEST_F(LibertyMergeByConfiguration, ConfigurationNamedOtherThanItsFileFails) {
  write_text("signoff/ci_rc.toml", "name = \"ci_other\"\n" + ct::test::read_text((folder / "signoff/ci_rc.toml").string()));
  const std::string pending = write_text("signoff/pending", "ci_rc:liberty:cell_a/tt_025C_1v80/present  why\n");
  ct::test::expect_error([&] { merge("rc", pending); }, "is named ci_other");
}

// ---------------------------------------------------------------------------
// A corner whose every cell is left out
// ---------------------------------------------------------------------------

TEST_F(LibertyMergeByConfiguration, EveryCellLeftOutWithoutCornerRowFails) {
  const std::string pending = write_text("signoff/pending",
                                         "ci_rc:liberty:cell_a/tt_025C_1v80/present  rc median 10.01%\n"
                                         "ci_rc:liberty:cell_b/tt_025C_1v80/present  rc median 12.50%\n");
  const std::string message = ct::test::failure_of([&] { merge("rc", pending); });
  EXPECT_NE(message.find("every cell is left out"), std::string::npos) << message;
  EXPECT_NE(message.find("cell_a: left out by ci_rc:liberty:cell_a/tt_025C_1v80/present (rc median 10.01%)"),
            std::string::npos)
      << message;
  EXPECT_NE(message.find("cell_b: left out by ci_rc:liberty:cell_b/tt_025C_1v80/present (rc median 12.50%)"),
            std::string::npos)
      << message;
  EXPECT_FALSE(fs::exists(output_path()));
  EXPECT_EQ(kept("plain", pending), (Cells{"cell_a", "cell_b"}));
}

TEST_F(LibertyMergeByConfiguration, EveryCellLeftOutWithCornerRowWritesNothingAndNamesEachRow) {
  kind = "rc";
  write_cell("rc_a.lib", made_up_cell("cell_a", 2, 2), corner("tt_025C_1v80", 1.8, 25), true);
  write_text("build/lib/rc/tt_025C_1v80.lib", "library (of_an_earlier_run) { }\n");
  const std::string pending = write_text("signoff/pending",
                                         "ci_rc:liberty:cell_a/tt_025C_1v80/present  rc median 10.01%\n"
                                         "ci_rc:liberty:tt_025C_1v80/present  no cell passes here\n"
                                         "ci_rc:liberty:cell_b/tt_025C_1v80/present  rc median 12.50%\n");
  const ct::MergeResult result = merge("rc", pending);
  EXPECT_FALSE(result.written);
  EXPECT_EQ(result.left_out, (Cells{"cell_a", "cell_b"}));
  for (const char* part :
       {"corner tt_025C_1v80 is left out by ci_rc:liberty:tt_025C_1v80/present (no cell passes here)",
        "cell_a: left out by ci_rc:liberty:cell_a/tt_025C_1v80/present (rc median 10.01%), which missed the "
        "refinement threshold after round 3",
        "cell_b: left out by ci_rc:liberty:cell_b/tt_025C_1v80/present (rc median 12.50%), no miss in its database",
        "removed "})
    EXPECT_NE(result.message.find(part), std::string::npos) << part << "\n" << result.message;
  EXPECT_FALSE(fs::exists(output_path()));
  EXPECT_EQ(kept("plain", pending), (Cells{"cell_a", "cell_b"}));
}

TEST_F(LibertyMergeByConfiguration, CornerRowOfADroppedLibFollowsTheNetlistKind) {
  write_configuration("ci_rc", "", "rc");
  const std::string pending = write_text("signoff/pending", "ci_rc:liberty:tt_025C_1v80/present  no cell passes\n");
  EXPECT_FALSE(merge("rc", pending).written);
  EXPECT_EQ(kept("plain", pending), (Cells{"cell_a", "cell_b"}));

  // A netlist of another pattern names no kind, so no library can be told
  write_text("signoff/ci_rc.toml", "[[corner]]\nname = \"tt_025C_1v80\"\n\n[library]\nnetlist = \"other/{cell}.sp\"\n");
  for (const char* merge_kind : {"rc", "plain"})
    ct::test::expect_error([&] { merge(merge_kind, pending); }, "no library of the corner can be told");
}

// ---------------------------------------------------------------------------
// Configuration reader
// ---------------------------------------------------------------------------

TEST(SignoffConfigurationRead, IncludedFilesAndVariablesAddUp) {
  const fs::path root = ct::test::scratch("configuration_include");
  fs::create_directories(root / "signoff");
  ct::test::write_text(root / "signoff", "made.limits.toml",
                       "[[corner]]\nname = \"ss_100C_1v60\"\nlib = [\"build/lib/$style/ss_100C_1v60.lib\"]\n\n"
                       "[vars]\nstyle = \"plain\"\n");
  const std::string path = ct::test::write_text(
      root / "signoff", "made.toml",
      "include = \"signoff/made.limits.toml\"\n\n[vars]\nstyle = \"rc\"\n\n"
      "[[corner]]\nname = \"tt_025C_1v80\"\nlib = [\"build/lib/$style/*.lib\", \"$PDK_ROOT/made.lib\"]\n\n"
      "[library]\ncells = [\"cell_a\"]\nnetlist = \"build/netlists/{cell}.rc.spice\"\n");
  const ct::SignoffConfiguration configuration = ct::read_signoff_configuration(path, root.string());
  EXPECT_EQ(configuration.name, "made");
  EXPECT_EQ(configuration.netlist_kind, "rc");
  EXPECT_TRUE(configuration.extracted);
  ASSERT_EQ(configuration.corners.size(), 2u);
  EXPECT_EQ(configuration.corners[0].lib_patterns,
            (std::vector<std::string>{(root / "build/lib/rc/*.lib").string(),
                                      (fs::path(std::getenv("PDK_ROOT")) / "made.lib").string()}));
  EXPECT_EQ(configuration.corners[1].lib_patterns,
            (std::vector<std::string>{(root / "build/lib/plain/ss_100C_1v60.lib").string()}));
  EXPECT_TRUE(ct::configuration_names_library(configuration, (root / "build/lib/rc/tt_025C_1v80.lib").string()));
  EXPECT_FALSE(ct::configuration_names_library(configuration, (root / "build/lib/rc/sub/tt_025C_1v80.lib").string()));
  EXPECT_FALSE(ct::configuration_names_library(configuration, (root / "build/lib/plain/tt_025C_1v80.lib").string()));
}

TEST(SignoffConfigurationRead, UndefinedVariableCycleOrBadLibFails) {
  const fs::path root = ct::test::scratch("configuration_bad");
  fs::create_directories(root / "signoff");
  for (const auto& [text, expected] : std::vector<std::pair<std::string, std::string>>{
           {"[[corner]]\nname = \"tt_025C_1v80\"\nlib = [\"build/$nowhere/x.lib\"]\n", "$nowhere"},
           {"[[corner]]\nname = \"tt_025C_1v80\"\nlib = [\"build/$/x.lib\"]\n", "a '$' without a name"},
           {"include = \"signoff/made.toml\"\n", "includes itself"},
           {"[[corner]]\nname = \"tt_025C_1v80\"\nlib = [3]\n", "not a string"},
           {"[[corner]]\nlib = [\"x.lib\"]\n", "has no name"},
           {"[[corner]\nname = \"tt_025C_1v80\"\n", "signoff configuration"}}) {
    const std::string path = ct::test::write_text(root / "signoff", "made.toml", text);
    ct::test::expect_error([&] { ct::read_signoff_configuration(path, root.string()); }, expected);
  }
}
