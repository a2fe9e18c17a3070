// ---------------------------------------------------------------------------
// verilog_reader.cpp - structural Verilog of the timed-path netlists
// ---------------------------------------------------------------------------
#include "paths/verilog_reader.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>

#include <fmt/format.h>

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

const std::string& VerilogInstance::net_of(const std::string& pin) const {
  for (const auto& [connected_pin, net] : connections)
    if (connected_pin == pin) return net;
  throw Error(fmt::format("instance {} ({}) has no connection to pin {}", name, cell, pin));
}

namespace {

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

enum class TokenKind { name, number, symbol, other, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string text;
  int line = 0;
};

// Reserved words of IEEE 1364-2001
const std::set<std::string>& keywords() {
  static const std::set<std::string> words = {
      "always", "and", "assign", "automatic", "begin", "buf", "bufif0", "bufif1", "case", "casex",
      "casez", "cell", "cmos", "config", "deassign", "default", "defparam", "design", "disable",
      "edge", "else", "end", "endcase", "endconfig", "endfunction", "endgenerate", "endmodule",
      "endprimitive", "endspecify", "endtable", "endtask", "event", "for", "force", "forever",
      "fork", "function", "generate", "genvar", "highz0", "highz1", "if", "ifnone", "incdir",
      "include", "initial", "inout", "input", "instance", "integer", "join", "large", "liblist",
      "library", "localparam", "macromodule", "medium", "module", "nand", "negedge", "nmos", "nor",
      "noshowcancelled", "not", "notif0", "notif1", "or", "output", "parameter", "pmos",
      "posedge", "primitive", "pull0", "pull1", "pulldown", "pullup", "pulsestyle_ondetect",
      "pulsestyle_onevent", "rcmos", "real", "realtime", "reg", "release", "repeat", "rnmos",
      "rpmos", "rtran", "rtranif0", "rtranif1", "scalared", "showcancelled", "signed", "small",
      "specify", "specparam", "strong0", "strong1", "supply0", "supply1", "table", "task", "time",
      "tran", "tranif0", "tranif1", "tri", "tri0", "tri1", "triand", "trior", "trireg",
      "unsigned", "use", "vectored", "wait", "wand", "weak0", "weak1", "while", "wire", "wor",
      "xnor", "xor"};
  return words;
}

bool is_keyword(const std::string& word) { return keywords().count(word) != 0; }

std::string where(const std::string& source, int line) { return fmt::format("{}:{}: ", source, line); }

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// Simple identifiers only. A '$' inside a name is left as a symbol of its
// own, so that no name can end up in a SPICE deck carrying ngspice's comment
// character.
std::vector<Token> tokenize(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  std::size_t at = 0;
  while (at < text.size()) {
    const char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
      continue;
    }
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
      continue;
    }

    // Comments
    if (text.compare(at, 2, "//") == 0) {
      while (at < text.size() && text[at] != '\n') ++at;
      continue;
    }
    if (text.compare(at, 2, "/*") == 0) {
      const auto close = text.find("*/", at + 2);
      if (close == std::string::npos)
        throw Error(where(source, line) + "comment /* is not closed before end of file");
      line += static_cast<int>(std::count(text.begin() + at, text.begin() + close, '\n'));
      at = close + 2;
      continue;
    }

    Token token;
    token.line = line;
    std::size_t end = at + 1;
    if (is_name_start(c)) {
      token.kind = TokenKind::name;
      while (end < text.size() && is_name_char(text[end])) ++end;
    } else if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
      token.kind = TokenKind::number;  // 1'b0, 4'hF, 12
      while (end < text.size() && (is_name_char(text[end]) || text[end] == '\'' || text[end] == '?')) ++end;
    } else if (c == '\\' || c == '`') {
      token.kind = TokenKind::other;  // escaped identifier or compiler directive
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
    } else {
      token.kind = TokenKind::symbol;
    }
    token.text = text.substr(at, end - at);
    tokens.push_back(token);
    at = end;
  }
  tokens.push_back({TokenKind::end, "", line});
  return tokens;
}

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

enum class Role { input, output, wire };

struct Declaration {
  Role role = Role::wire;
  int line = 0;
};

struct NetUse {
  std::string net;
  std::string instance;
  std::string pin;
  int line = 0;
};

class Parser {
 public:
  Parser(std::vector<Token> tokens, const std::string& source)
      : tokens_(std::move(tokens)), source_(source) {}

  VerilogModule parse() {
    // Header
    const Token& opening = peek();
    if (opening.kind == TokenKind::end) fail_at(1, "no module in the file");
    if (!(opening.kind == TokenKind::name && opening.text == "module"))
      fail(opening, "expected 'module', found " + describe(opening));
    take();
    module_.name = expect_name("the module name").text;
    module_line_ = opening.line;
    parse_header_ports();

    // Body
    while (true) {
      const Token& token = peek();
      if (token.kind == TokenKind::end)
        fail_at(module_line_, "module " + module_.name + " is not closed by endmodule before end of file");
      if (token.kind == TokenKind::name && token.text == "endmodule") {
        take();
        break;
      }
      if (token.kind == TokenKind::name && token.text == "input") {
        parse_declaration(Role::input);
      } else if (token.kind == TokenKind::name && token.text == "output") {
        parse_declaration(Role::output);
      } else if (token.kind == TokenKind::name && token.text == "wire") {
        parse_declaration(Role::wire);
      } else if (token.kind == TokenKind::name && token.text == "assign") {
        fail(token, "assign statements are not part of the structural subset");
      } else if (token.kind == TokenKind::name && is_keyword(token.text)) {
        fail(token, "'" + token.text + "' is not part of the structural subset");
      } else if (token.kind == TokenKind::name) {
        parse_instance();
      } else {
        fail(token, "expected a declaration, an instance or endmodule, found " + describe(token));
      }
    }

    const Token& after = peek();
    if (after.kind == TokenKind::name && after.text == "module")
      fail(after, "second module; a path netlist holds exactly one");
    if (after.kind != TokenKind::end) fail(after, "unexpected " + describe(after) + " after endmodule");

    check_ports();
    check_nets();
    return module_;
  }

 private:
  std::vector<Token> tokens_;
  const std::string& source_;
  std::size_t index_ = 0;
  VerilogModule module_;
  int module_line_ = 0;
  std::map<std::string, int> header_lines_;             // port, its line in the header
  std::map<std::string, Declaration> declared_;         // net or port name
  std::map<std::string, std::string> folded_names_;     // lower case, as declared
  std::map<std::string, int> instance_lines_;
  std::map<std::string, std::string> folded_instances_;  // lower case, as written
  std::vector<NetUse> uses_;

  const Token& peek() const { return tokens_[index_]; }

  const Token& take() {
    const Token& token = tokens_[index_];
    if (token.kind != TokenKind::end) ++index_;
    return token;
  }

  [[noreturn]] void fail(const Token& token, const std::string& message) const { fail_at(token.line, message); }
  [[noreturn]] void fail_at(int line, const std::string& message) const {
    throw Error(where(source_, line) + message);
  }

  static std::string describe(const Token& token) {
    if (token.kind == TokenKind::end) return "end of file";
    return "'" + token.text + "'";
  }

  static bool is_symbol(const Token& token, const char* symbol) {
    return token.kind == TokenKind::symbol && token.text == symbol;
  }

  void expect_symbol(const char* symbol, const std::string& context) {
    const Token& token = peek();
    if (!is_symbol(token, symbol))
      fail(token, fmt::format("expected '{}' {}, found {}", symbol, context, describe(token)));
    take();
  }

  const Token& expect_name(const std::string& what) {
    const Token& token = peek();
    if (token.kind == TokenKind::name && is_keyword(token.text))
      fail(token, "keyword '" + token.text + "' where " + what + " is expected");
    if (token.kind != TokenKind::name) fail(token, "expected " + what + ", found " + describe(token));
    return take();
  }

  // "module NAME (a, b, y);" or "module NAME ();"
  void parse_header_ports() {
    expect_symbol("(", "after the module name");
    if (is_symbol(peek(), ")")) {
      take();
    } else {
      while (true) {
        if (is_symbol(peek(), "[")) fail(peek(), "ranges are not part of the subset; ports are scalar");
        const Token& port = expect_name("a port name");
        if (!header_lines_.emplace(port.text, port.line).second)
          fail(port, "port " + port.text + " is listed twice in the module header");
        module_.ports.push_back(port.text);
        if (is_symbol(peek(), ",")) {
          take();
          continue;
        }
        expect_symbol(")", "closing the port list");
        break;
      }
    }
    expect_symbol(";", "after the port list");
  }

  // "input a, b;", "output y;", "wire n1, n2;"
  void parse_declaration(Role role) {
    const Token& keyword = take();
    while (true) {
      if (is_symbol(peek(), "["))
        fail(peek(), "range on '" + keyword.text + "' is not part of the subset; declare scalar nets only");
      const Token& name = expect_name("a net name after '" + keyword.text + "'");
      declare(name, role);
      if (is_symbol(peek(), "["))
        fail(peek(), "range on " + name.text + " is not part of the subset; declare scalar nets only");
      if (is_symbol(peek(), ",")) {
        take();
        continue;
      }
      expect_symbol(";", "after the declaration of " + name.text);
      return;
    }
  }

  void declare(const Token& name, Role role) {
    const auto earlier = declared_.find(name.text);
    if (earlier != declared_.end())
      fail(name, fmt::format("{} is declared twice (first at line {})", name.text, earlier->second.line));
    const auto folded = folded_names_.find(lower_case(name.text));
    if (folded != folded_names_.end())
      fail(name, fmt::format("{} differs from {} (line {}) only in case, which ngspice folds", name.text,
                             folded->second, declared_.at(folded->second).line));
    if (role != Role::wire && !header_lines_.count(name.text))
      fail(name, fmt::format("{} {} is not a port in the header of module {}",
                             role == Role::input ? "input" : "output", name.text, module_.name));
    declared_[name.text] = {role, name.line};
    folded_names_[lower_case(name.text)] = name.text;
    if (role == Role::input) module_.inputs.push_back(name.text);
    if (role == Role::output) module_.outputs.push_back(name.text);
    if (role == Role::wire) module_.wires.push_back(name.text);
  }

  // "CELL NAME (.PIN(net), .PIN(), ...);"
  void parse_instance() {
    VerilogInstance instance;
    const Token& cell = take();
    instance.cell = cell.text;
    instance.line = cell.line;
    if (is_symbol(peek(), "#")) fail(peek(), "parameter overrides are not part of the subset");
    const Token& name = expect_name("an instance name after " + cell.text);
    instance.name = name.text;
    if (is_symbol(peek(), "[")) fail(peek(), "instance arrays are not part of the subset");

    const auto earlier = instance_lines_.find(name.text);
    if (earlier != instance_lines_.end())
      fail(name, fmt::format("instance name {} is used twice (first at line {})", name.text, earlier->second));
    const auto folded = folded_instances_.find(lower_case(name.text));
    if (folded != folded_instances_.end())
      fail(name, fmt::format("instance {} differs from {} (line {}) only in case, which ngspice folds", name.text,
                             folded->second, instance_lines_.at(folded->second)));
    instance_lines_[name.text] = name.line;
    folded_instances_[lower_case(name.text)] = name.text;

    expect_symbol("(", "after instance " + name.text);
    if (is_symbol(peek(), ")")) {
      take();
    } else {
      while (true) {
        parse_connection(instance);
        if (is_symbol(peek(), ",")) {
          take();
          continue;
        }
        expect_symbol(")", "closing the connections of " + name.text);
        break;
      }
    }
    expect_symbol(";", "after instance " + name.text);
    module_.instances.push_back(instance);
  }

  void parse_connection(VerilogInstance& instance) {
    const Token& dot = peek();
    if (!is_symbol(dot, ".")) {
      if (dot.kind == TokenKind::name || dot.kind == TokenKind::number)
        fail(dot, fmt::format("positional connection {} on instance {}; only named connections (.PIN(net)) are read",
                              describe(dot), instance.name));
      fail(dot, "expected a named connection (.PIN(net)) on instance " + instance.name + ", found " + describe(dot));
    }
    take();

    const Token& pin = expect_name("a pin name on instance " + instance.name);
    for (const auto& [connected_pin, net] : instance.connections)
      if (connected_pin == pin.text)
        fail(pin, "pin " + pin.text + " of instance " + instance.name + " is connected twice");
    expect_symbol("(", "after ." + pin.text);

    std::string net;
    const Token& value = peek();
    if (value.kind == TokenKind::number)
      fail(value, fmt::format("constant {} on pin {} of {}; hold a side input at a module port instead", value.text,
                              pin.text, instance.name));
    if (!is_symbol(value, ")")) {
      const Token& net_name = expect_name("a net name on pin " + pin.text + " of " + instance.name);
      net = net_name.text;
      if (is_symbol(peek(), "["))
        fail(peek(), "bit select on " + net + " is not part of the subset; nets are scalar");
      uses_.push_back({net, instance.name, pin.text, net_name.line});
    }
    expect_symbol(")", "closing ." + pin.text);
    instance.connections.emplace_back(pin.text, net);
  }

  void check_ports() {
    for (const std::string& port : module_.ports) {
      const auto found = declared_.find(port);
      if (found == declared_.end() || found->second.role == Role::wire)
        fail_at(header_lines_.at(port), "port " + port + " of module " + module_.name +
                                            " is never declared input or output");
    }
  }

  void check_nets() {
    for (const NetUse& use : uses_)
      if (!declared_.count(use.net))
        fail_at(use.line, fmt::format("net {} on pin {} of {} is not declared", use.net, use.pin, use.instance));
    for (const auto& [instance, line] : instance_lines_) {
      const auto net = declared_.find(instance);
      if (net != declared_.end())
        fail_at(line, fmt::format("instance {} has the name of a net declared at line {}", instance,
                                  net->second.line));
    }
  }
};

}  // namespace

VerilogModule parse_structural_verilog(const std::string& text, const std::string& source) {
  return Parser(tokenize(text, source), source).parse();
}

VerilogModule read_structural_verilog(const std::string& path) {
  return parse_structural_verilog(read_text_file(path, "Verilog netlist"), path);
}

}  // namespace ct
