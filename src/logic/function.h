// ---------------------------------------------------------------------------
// function.h - Liberty function expressions
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ct {

// Parsed Liberty `function` string, e.g. "(!A1&!B1) | (!A2&!B1)".
//
// Operators, tightest first:
//   !A  A'         negation (prefix and postfix)
//   A^B            XOR
//   A&B  A*B  A B  AND (juxtaposition is AND)
//   A|B  A+B       OR
// XOR binds tighter than AND, as in OpenSTA's Liberty expression grammar;
// an expression that mixes ^ with AND reads the same in both tools only
// when it is parenthesised. Constants are 0 and 1.
class Function {
 public:
  // Throws ct::Error naming the string and the 1-based position of the fault.
  explicit Function(const std::string& text);

  const std::string& text() const { return text_; }

  // Pins named, in order of first appearance
  const std::vector<std::string>& pins() const { return pins_; }

  // Throws ct::Error when a named pin has no level in `levels`.
  bool evaluate(const std::map<std::string, bool>& levels) const;

  // Levels in pins() order; the fast form for walking a truth table.
  // Throws ct::Error when the count differs from pins().
  bool evaluate_in_pin_order(const std::vector<bool>& levels) const;

 private:
  friend class FunctionParser;
  enum class Kind { constant, pin, negation, conjunction, disjunction, exclusive };
  struct Node {
    Kind kind = Kind::constant;
    bool constant = false;  // Kind::constant
    std::string pin;        // Kind::pin
    int pin_index = -1;     // Kind::pin, into pins()
    int left = -1;          // operand of negation, left operand otherwise
    int right = -1;
  };

  bool evaluate_node(int index, const std::vector<bool>& levels) const;

  std::string text_;
  std::vector<Node> nodes_;  // children before parents
  int root_ = -1;
  std::vector<std::string> pins_;
};

}  // namespace ct
