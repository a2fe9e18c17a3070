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
