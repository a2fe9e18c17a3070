// ---------------------------------------------------------------------------
// netlist_subckt_test.cpp - tests of the subckt reader
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "core/types.h"
#include "netlist/subckt_reader.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

std::string case_path(const std::string& name) {
  return std::string(CT_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

const std::vector<std::string> small_ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};

}  // namespace

// Port order and lines
TEST(NetlistSubckt, ReadsPortsInOrderAcrossContinuation) {
  const ct::Subckt subckt = ct::read_subckt(case_path("small.spice"), "ct_small");
  EXPECT_EQ(subckt.name, "ct_small");
  EXPECT_EQ(subckt.ports, small_ports);
  ASSERT_EQ(subckt.lines.size(), 10u);
  EXPECT_EQ(subckt.lines[0],
            "X0 Y.t0 A a_2# VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.98 as=0.07 ps=0.86 w=0.65 "
            "l=0.15");
  EXPECT_EQ(subckt.lines[8], "C1 Y.t0 VNB 0.018f");  // Magic's $ remark dropped
}

TEST(NetlistSubckt, PassesOverEarlierSubckt) {
  const ct::Subckt buffer = ct::read_subckt(case_path("small.spice"), "ct_buffer");
  EXPECT_EQ(buffer.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));
  EXPECT_EQ(ct::count_devices(buffer).transistors, 4);
}

// Device count
TEST(NetlistSubckt, CountsTransistorsApartFromOthers) {
  const ct::DeviceCount count =
      ct::count_devices(ct::read_subckt(case_path("small.spice"), "ct_small"));
  EXPECT_EQ(count.transistors, 4);  // X0, X1, M2, X3
  EXPECT_EQ(count.others, 1);       // the diode
  EXPECT_EQ(count.resistors, 2);
  EXPECT_EQ(count.capacitors, 3);
}

TEST(NetlistSubckt, InstanceModel) {
  EXPECT_EQ(ct::instance_model("X0 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"),
            "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(ct::instance_model("M2 d g s b sky130_fd_pr__pfet_01v8 w=1"), "sky130_fd_pr__pfet_01v8");
  EXPECT_EQ(ct::instance_model("R0 a b 10"), "");
}

TEST(NetlistSubckt, WritesBackWhatItReads) {
  const ct::Subckt subckt = ct::read_subckt(case_path("small.spice"), "ct_small");
  const ct::Subckt again = ct::parse_subckt(ct::subckt_text(subckt), "ct_small", "written");
  EXPECT_EQ(again.ports, subckt.ports);
  EXPECT_EQ(again.lines, subckt.lines);
}

// Kit netlist of a21oi_2
TEST(NetlistSubckt, KitA21oi2) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  const std::string kit_spice =
      std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  const ct::Subckt subckt = ct::read_subckt(kit_spice, "sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A1", "A2", "B1", "VGND", "VNB", "VPB",
                                                    "VPWR", "Y"}));
  const ct::DeviceCount count = ct::count_devices(subckt);
  EXPECT_EQ(count.transistors, 12);
  EXPECT_EQ(count.others + count.resistors + count.capacitors, 0);

  // Six nfets of 0.65 x 0.15 um and six hvt pfets of 1 x 0.15 um
  int nfets = 0, pfets = 0;
  for (const auto& transistor : ct::read_transistors(subckt)) {
    EXPECT_EQ(transistor.length_um, 0.15);
    if (transistor.model == "sky130_fd_pr__nfet_01v8" && transistor.width_um == 0.65) ++nfets;
    if (transistor.model == "sky130_fd_pr__pfet_01v8_hvt" && transistor.width_um == 1) ++pfets;
  }
  EXPECT_EQ(nfets, 6);
  EXPECT_EQ(pfets, 6);
}

// Transistor sizes
TEST(NetlistSubckt, ReadsTransistorsOfMAndXLines) {
  const auto transistors =
      ct::read_transistors(ct::read_subckt(case_path("small.spice"), "ct_small"));
  ASSERT_EQ(transistors.size(), 4u);  // X0, X1, M2, X3; the diode is no transistor
  EXPECT_EQ(transistors[0].model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(transistors[0].width_um, 0.65);  // w= on the continuation line
  EXPECT_EQ(transistors[0].length_um, 0.15);
  EXPECT_EQ(transistors[0].multiplier, 1);
  EXPECT_EQ(transistors[0].fingers, 1);
  EXPECT_EQ(transistors[2].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(transistors[2].width_um, 1);
}

TEST(NetlistSubckt, ReadsMultiplierAndFingers) {
  const auto transistors = ct::read_transistors(ct::parse_subckt(
      ".subckt ct_small A\nX0 A A A A SKY130_FD_PR__NFET_01V8 W=2 L=0.15 M=3 NF=2\n.ends\n",
      "ct_small", "t"));
  ASSERT_EQ(transistors.size(), 1u);
  EXPECT_EQ(transistors[0].model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(transistors[0].multiplier, 3);
  EXPECT_EQ(transistors[0].fingers, 2);
}

// The kit writes 650000u where Magic writes 0.65
TEST(NetlistSubckt, SpiceNumberSuffixes) {
  EXPECT_EQ(ct::spice_number("650000u", ""), 0.65);
  EXPECT_EQ(ct::spice_number("1e+06u", ""), 1.0);
  EXPECT_EQ(ct::spice_number("150000U", ""), 0.15);
  EXPECT_EQ(ct::spice_number("0.65", ""), 0.65);
  EXPECT_EQ(ct::spice_number(".5", ""), 0.5);
  EXPECT_EQ(ct::spice_number("-2", ""), -2.0);
  EXPECT_EQ(ct::spice_number("2meg", ""), 2e6);
  EXPECT_EQ(ct::spice_number("3k", ""), 3e3);
  EXPECT_EQ(ct::spice_number("4m", ""), 4e-3);
  EXPECT_EQ(ct::spice_number("5n", ""), 5e-9);
  EXPECT_EQ(ct::spice_number("6p", ""), 6e-12);
  EXPECT_EQ(ct::spice_number("7f", ""), 7e-15);
  EXPECT_EQ(ct::spice_number("8g", ""), 8e9);
  EXPECT_EQ(ct::spice_number("9t", ""), 9e12);
  EXPECT_DOUBLE_EQ(ct::spice_number("10mil", ""), 254e-6);
}

TEST(NetlistSubckt, GarbledSpiceNumberFails) {
  expect_error([] { ct::spice_number("", "w="); }, "w='' is not a SPICE number");
  expect_error([] { ct::spice_number("{0.65*2}", "w="); }, "w='{0.65*2}' is not a SPICE number");
  expect_error([] { ct::spice_number("0.65.1", "w="); }, "is not a SPICE number");
  expect_error([] { ct::spice_number("1e", "w="); }, "w='1e' has an unknown scale suffix 'e'");
  expect_error([] { ct::spice_number("0.15um", "l="); }, "unknown scale suffix 'um'");
  expect_error([] { ct::spice_number("1e999", "w="); }, "w='1e999' is out of range");
}

// .option scale gives the length unit of the whole file
TEST(NetlistSubckt, OptionScaleSetsLengthUnit) {
  const ct::Subckt scaled = ct::read_subckt(case_path("ct_inv_scaled.rc.spice"), "ct_inv");
  EXPECT_DOUBLE_EQ(scaled.length_unit_um, 0.01);
  const auto transistors = ct::read_transistors(scaled);
  ASSERT_EQ(transistors.size(), 2u);
  EXPECT_NEAR(transistors[0].width_um, 0.65, 1e-12);
  EXPECT_NEAR(transistors[0].length_um, 0.15, 1e-12);
  EXPECT_NEAR(transistors[1].width_um, 1.0, 1e-12);

  EXPECT_EQ(ct::read_subckt(case_path("small.spice"), "ct_small").length_unit_um, 1.0);
  const ct::Subckt same_twice = ct::parse_subckt(
      ".option scale=1.0u\n.options parser scale=1u\n.subckt ct_small A\n.ends\n", "ct_small",
      "t");
  EXPECT_EQ(same_twice.length_unit_um, 1.0);
}

TEST(NetlistSubckt, GarbledOptionScaleFails) {
  const auto parse = [](const std::string& text) { ct::parse_subckt(text, "ct_small", "t"); };
  const std::string subckt = ".subckt ct_small A\n.ends\n";
  expect_error([&] { parse(".option scale 1u\n" + subckt); }, "t:1: option scale: garbled 'scale'");
  expect_error([&] { parse(".option scale=\n" + subckt); }, "t:1: option scale: garbled 'scale='");
  expect_error([&] { parse(".option scale=x\n" + subckt); },
               "t:1: option scale: 'x' is not a SPICE number");
  expect_error([&] { parse(".option scale=0\n" + subckt); },
               "t:1: option scale: 'scale=0' is not positive");
  expect_error([&] { parse(".option scale=1u\n.subckt ct_small A\n.option scale=2u\n.ends\n"); },
               "t:3: option scale: 'scale=2u' differs from an earlier scale");
}

TEST(NetlistSubckt, GarbledTransistorFails) {
  const auto transistors_of = [](const std::string& line) {
    const std::string text = ".subckt ct_small A\n" + line + "\n.ends\n";
    ct::read_transistors(ct::parse_subckt(text, "ct_small", "t"));
  };
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 l=0.15"); },
               "t: X0 of ct_small: no w=");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0.65"); },
               "t: X0 of ct_small: no l=");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 W=0.7"); },
               "t: X0 of ct_small: parameter W given twice");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w = 0.65 l=0.15"); },
               "t:2: garbled parameter '=' in 'X0");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w= l=0.15"); },
               "t:2: garbled parameter 'w=' in 'X0");
  expect_error([&] { transistors_of("M0 A A A A sky130_fd_pr__nfet_01v8 w=0.65 =0.15"); },
               "t:2: garbled parameter '=0.15' in 'M0");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0.65x l=0.15"); },
               "t: X0 of ct_small: w='0.65x' has an unknown scale suffix");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0 l=0.15"); },
               "t: X0 of ct_small: w=0 is not positive");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0.65 l=-0.15"); },
               "t: X0 of ct_small: l=-0.15 is not positive");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=0"); },
               "t: X0 of ct_small: m=0 is not positive");
  expect_error([&] { transistors_of("X0 A A A A sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=-1"); },
               "t: X0 of ct_small: nf=-1 is not positive");
}

// Garbled input
TEST(NetlistSubckt, GarbledSubcktLineFails) {
  expect_error([] { ct::read_subckt(case_path("garbled.spice"), "ct_small"); },
               "garbled.spice:2: garbled .subckt line: port '(VGND)'");
}

TEST(NetlistSubckt, GarbledElementLineFails) {
  expect_error([] { ct::read_subckt(case_path("garbled_element.spice"), "ct_small"); },
               "garbled_element.spice:4: garbled element line 'X1 a_2#'");
}

TEST(NetlistSubckt, GarbledVariantsFail) {
  expect_error([] { ct::parse_subckt("+ A B\n.subckt ct_small A\n.ends\n", "ct_small", "t"); },
               "t:1: continuation line");
  expect_error([] { ct::parse_subckt(".subckt\n.ends\n", "ct_small", "t"); },
               "t:1: garbled .subckt line without a name");
  expect_error([] { ct::parse_subckt(".subckt ct_small\n.ends\n", "ct_small", "t"); },
               "ct_small has no ports");
  expect_error([] { ct::parse_subckt(".subckt ct_small A B A\n.ends\n", "ct_small", "t"); },
               "port 'A' of ct_small appears twice");
  expect_error([] { ct::parse_subckt(".subckt ct_small A w=1\n.ends\n", "ct_small", "t"); },
               "port 'w=1'");
  expect_error([] { ct::parse_subckt(".subckt ct_small A\n.ends ct_other\n", "ct_small", "t"); },
               "t:2: .ends ct_other closes .subckt ct_small");
  expect_error([] { ct::parse_subckt(".subckt ct_small A\n@@ A\n.ends\n", "ct_small", "t"); },
               "t:2: garbled line '@@ A'");
  expect_error([] { ct::parse_subckt(".subckt ct_small A\nM1 A A A\n.ends\n", "ct_small", "t"); },
               "t:2: garbled element line");
  expect_error(
      [] { ct::parse_subckt(".subckt ct_small A\nX1 A w=1 l=2\n.ends\n", "ct_small", "t"); },
      "t:2: instance line without a subckt name");
}

// Truncated input
TEST(NetlistSubckt, TruncatedSubcktFails) {
  expect_error([] { ct::read_subckt(case_path("truncated.spice"), "ct_small"); },
               "truncated .subckt ct_small (opened at line 2): no .ends");
}

TEST(NetlistSubckt, SubcktRunningIntoNextFails) {
  expect_error([] { ct::read_subckt(case_path("nested.spice"), "ct_small"); },
               "nested.spice:5: truncated .subckt ct_small");
  expect_error([] { ct::parse_subckt(".subckt ct_small A\nR1 A 0 1\n.end\n", "ct_small", "t"); },
               "t:3: truncated .subckt ct_small");
}

// Missing input
TEST(NetlistSubckt, MissingSubcktFails) {
  expect_error([] { ct::read_subckt(case_path("small.spice"), "ct_absent"); },
               "small.spice: no .subckt ct_absent");
}

TEST(NetlistSubckt, MissingFileFails) {
  expect_error([] { ct::read_subckt(case_path("absent.spice"), "ct_small"); },
               "cannot read SPICE file");
}
