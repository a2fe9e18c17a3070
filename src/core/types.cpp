// ---------------------------------------------------------------------------
// types.cpp - names of edges and timing senses
// ---------------------------------------------------------------------------
#include "core/types.h"

#include <cmath>

namespace ct {

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

const char* liberty_name(TimingSense sense) {
  switch (sense) {
    case TimingSense::positive_unate: return "positive_unate";
    case TimingSense::negative_unate: return "negative_unate";
    case TimingSense::non_unate: return "non_unate";
  }
  return "";
}

TimingSense timing_sense_from_liberty(const std::string& name) {
  if (name == "positive_unate") return TimingSense::positive_unate;
  if (name == "negative_unate") return TimingSense::negative_unate;
  if (name == "non_unate") return TimingSense::non_unate;
  throw Error("unknown timing_sense \"" + name + "\"");
}

bool MidpointCheck::passed() const { return std::fabs(table_ns - direct_ns) <= allowed_ns; }

bool ConstraintCheckRecord::passed() const { return std::fabs(table_ns - direct_ns) <= allowed_ns; }

const CriterionBoundRecord& ConstraintPointRecord::liberty() const {
  const std::optional<CriterionBoundRecord>& bound = liberty_criterion == "pushout" ? pushout : pass_fail;
  if (!bound)
    throw Error("constraint point " + pin + " " + timing_type + " " + constraint + " has no bound of its Liberty "
                "criterion " + liberty_criterion);
  return *bound;
}

std::string ArcState::when() const {
  std::string text;
  for (const auto& [pin, level] : side) {
    if (!text.empty()) text += "&";
    text += (level ? "" : "!") + pin;
  }
  return text;
}

std::string ArcState::sdf_cond() const {
  std::string text;
  for (const auto& [pin, level] : side) {
    if (!text.empty()) text += " && ";
    text += pin + (level ? " == 1'b1" : " == 1'b0");
  }
  return text;
}

}  // namespace ct
