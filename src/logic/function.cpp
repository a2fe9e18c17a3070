// ---------------------------------------------------------------------------
// function.cpp - recursive-descent parser of Liberty functions
// ---------------------------------------------------------------------------
#include "logic/function.h"

#include <algorithm>
#include <cctype>

#include "core/types.h"

namespace ct {

// Grammar, loosest first:
//   disjunction := conjunction { ('|' | '+') conjunction }
//   conjunction := exclusive { ('&' | '*' | <juxtaposition>) exclusive }
//   exclusive   := unary { '^' unary }
//   unary       := '!' unary | primary { '\'' }
//   primary     := pin | '0' | '1' | '(' disjunction ')'
class FunctionParser {
 public:
  explicit FunctionParser(Function& function) : function_(function), text_(function.text_) {}

  void parse() {
    skip_space();
    if (at_end()) fail("empty function");
    function_.root_ = disjunction();
    skip_space();
    if (!at_end()) fail(std::string("unexpected '") + text_[position_] + "'");
  }

 private:
  int disjunction() {
    int left = conjunction();
    while (true) {
      skip_space();
      if (at_end() || (peek() != '|' && peek() != '+')) return left;
      ++position_;
      left = add_binary(Function::Kind::disjunction, left, conjunction());
    }
  }

  int conjunction() {
    int left = exclusive();
    while (true) {
      skip_space();
      if (at_end()) return left;
      if (peek() == '&' || peek() == '*') {
        ++position_;
      } else if (!starts_operand(peek())) {
        return left;
      }
      // no operator but an operand follows: juxtaposition is AND
      left = add_binary(Function::Kind::conjunction, left, exclusive());
    }
  }

  int exclusive() {
    int left = unary();
    while (true) {
      skip_space();
      if (at_end() || peek() != '^') return left;
      ++position_;
      left = add_binary(Function::Kind::exclusive, left, unary());
    }
  }

  int unary() {
    skip_space();
    if (!at_end() && peek() == '!') {
      ++position_;
      return add_negation(unary());
    }
    int operand = primary();
    while (true) {
      skip_space();
      if (at_end() || peek() != '\'') return operand;
      ++position_;
      operand = add_negation(operand);
    }
  }

  int primary() {
    skip_space();
    if (at_end()) fail("expected a pin, 0, 1, '!' or '(' but the function ends");
    char c = peek();
    if (c == '(') {
      ++position_;
      int inner = disjunction();
      skip_space();
      if (at_end()) fail("missing ')' at the end of the function");
      if (peek() != ')') fail(std::string("expected ')' but found '") + peek() + "'");
      ++position_;
      return inner;
    }
    if (is_name_char(c)) return name();
    fail(std::string("expected a pin, 0, 1, '!' or '(' but found '") + c + "'");
    return -1;
  }

  // Pin name or constant
  int name() {
    std::size_t start = position_;
    while (!at_end() && is_name_char(peek())) ++position_;
    std::string word = text_.substr(start, position_ - start);
    Function::Node node;
    if (std::isdigit(static_cast<unsigned char>(word[0]))) {
      if (word != "0" && word != "1") {
        position_ = start;
        fail("\"" + word + "\" is neither the constant 0 or 1 nor a pin name");
      }
      node.kind = Function::Kind::constant;
      node.constant = word == "1";
    } else {
      node.kind = Function::Kind::pin;
      node.pin = word;
      auto& pins = function_.pins_;
      auto found = std::find(pins.begin(), pins.end(), word);
      node.pin_index = static_cast<int>(found - pins.begin());
      if (found == pins.end()) pins.push_back(word);
    }
    return add(node);
  }

  int add_binary(Function::Kind kind, int left, int right) {
    Function::Node node;
    node.kind = kind;
    node.left = left;
    node.right = right;
    return add(node);
  }

  int add_negation(int operand) {
    Function::Node node;
    node.kind = Function::Kind::negation;
    node.left = operand;
    return add(node);
  }

  int add(const Function::Node& node) {
    function_.nodes_.push_back(node);
    return static_cast<int>(function_.nodes_.size()) - 1;
  }

  static bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }
  static bool starts_operand(char c) { return is_name_char(c) || c == '(' || c == '!'; }

  bool at_end() const { return position_ >= text_.size(); }
  char peek() const { return text_[position_]; }
  void skip_space() {
    while (!at_end() && std::isspace(static_cast<unsigned char>(peek()))) ++position_;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw Error("Liberty function \"" + text_ + "\" at position " + std::to_string(position_ + 1) +
                ": " + what);
  }

  Function& function_;
  const std::string& text_;
  std::size_t position_ = 0;
};

Function::Function(const std::string& text) : text_(text) {
  FunctionParser parser(*this);
  parser.parse();
}

bool Function::evaluate(const std::map<std::string, bool>& levels) const {
  std::vector<bool> pin_levels;
  for (const auto& pin : pins_) {
    auto level = levels.find(pin);
    if (level == levels.end())
      throw Error("Liberty function \"" + text_ + "\": no level given for pin " + pin);
    pin_levels.push_back(level->second);
  }
  return evaluate_node(root_, pin_levels);
}

bool Function::evaluate_in_pin_order(const std::vector<bool>& levels) const {
  if (levels.size() != pins_.size())
    throw Error("Liberty function \"" + text_ + "\": " + std::to_string(levels.size()) +
                " levels given for " + std::to_string(pins_.size()) + " pins");
  return evaluate_node(root_, levels);
}

bool Function::evaluate_node(int index, const std::vector<bool>& levels) const {
  const Node& node = nodes_[index];
  switch (node.kind) {
    case Kind::constant: return node.constant;
    case Kind::pin: return levels[node.pin_index];
    case Kind::negation: return !evaluate_node(node.left, levels);
    case Kind::conjunction: return evaluate_node(node.left, levels) && evaluate_node(node.right, levels);
    case Kind::disjunction: return evaluate_node(node.left, levels) || evaluate_node(node.right, levels);
    case Kind::exclusive: return evaluate_node(node.left, levels) != evaluate_node(node.right, levels);
  }
  return false;
}

}  // namespace ct
