// ---------------------------------------------------------------------------
// provenance_test.cpp - command, commit and date lines
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "core/provenance.h"

TEST(Provenance, NamesCommandCommitAndDate) {
  const std::string text = ct::run_provenance("celltiming -c sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(text.rfind("command: celltiming -c sky130_fd_sc_hd__a21oi_2\ncommit: ", 0), 0u) << text;
  EXPECT_NE(text.find("\ndate: 20"), std::string::npos) << text;
  EXPECT_NE(text.find(" UTC"), std::string::npos) << text;
}
