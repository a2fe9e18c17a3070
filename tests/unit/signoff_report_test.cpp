// ---------------------------------------------------------------------------
// signoff_report_test.cpp - reading a signoff run's report.json
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "report/signoff_report.h"
#include "test_support.h"

using ct::test::expect_error;

TEST(SignoffReport, KeysKeepTheirOrder) {
  const auto folder = ct::test::scratch("signoff_report_order");
  const std::string path =
      ct::test::write_text(folder, "report.json", R"({"name": "ci_rc", "checks": {"logic": {}, "faults": {}, "arcs": {}}})");
  const nlohmann::ordered_json report = ct::read_signoff_report(path);
  EXPECT_EQ(report["name"], "ci_rc");
  std::string order;
  for (const auto& [check, entry] : report["checks"].items()) order += check + " ";
  EXPECT_EQ(order, "logic faults arcs ");
}

TEST(SignoffReport, MissingGarbledOrNoObjectFails) {
  const auto folder = ct::test::scratch("signoff_report_faults");
  expect_error([&] { ct::read_signoff_report((folder / "none.json").string()); }, "none.json");
  const std::string garbled = ct::test::write_text(folder, "garbled.json", R"({"name": "ci_rc", )");
  expect_error([&] { ct::read_signoff_report(garbled); }, "garbled.json does not read");
  const std::string list = ct::test::write_text(folder, "list.json", R"(["ci_rc"])");
  expect_error([&] { ct::read_signoff_report(list); }, "signoff report " + list + " is no object");
}
