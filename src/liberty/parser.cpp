// ---------------------------------------------------------------------------
// parser.cpp - generic Liberty parser
// ---------------------------------------------------------------------------
#include "liberty/parser.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

std::string LibertyGroup::name() const { return args.empty() ? "" : args.front().text; }

const LibertyAttribute* LibertyGroup::find_attribute(std::string_view wanted) const {
  for (const auto& attribute : attributes)
    if (attribute.name == wanted) return &attribute;
  return nullptr;
}

const LibertyGroup* LibertyGroup::find_group(std::string_view wanted_type,
                                             std::string_view wanted_name) const {
  for (const auto& group : groups)
    if (group.type == wanted_type && group.name() == wanted_name) return &group;
  return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::find_groups(std::string_view wanted_type) const {
  std::vector<const LibertyGroup*> found;
  for (const auto& group : groups)
    if (group.type == wanted_type) found.push_back(&group);
  return found;
}

namespace {

enum class Token { word, string, open_paren, close_paren, open_brace, close_brace, colon,
                   semicolon, comma, end };

const char* token_name(Token token) {
  switch (token) {
    case Token::word: return "word";
    case Token::string: return "string";
    case Token::open_paren: return "'('";
    case Token::close_paren: return "')'";
    case Token::open_brace: return "'{'";
    case Token::close_brace: return "'}'";
    case Token::colon: return "':'";
    case Token::semicolon: return "';'";
    case Token::comma: return "','";
    case Token::end: return "end of file";
  }
  return "";
}

bool is_word_char(char c) {
  switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\\':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
      return false;
    default:
      return true;
  }
}

class Parser {
 public:
  Parser(std::string_view text, const std::string& source) : text_(text), source_(source) {
    advance();
  }

  LibertyGroup parse_file() {
    if (token_ != Token::word) fail(std::string("expected a group, found ") + describe());
    std::string type = text_value_;
    int line = token_line_;
    advance();
    if (token_ != Token::open_paren) fail("expected '(' after " + type);
    LibertyGroup top = parse_group_or_attribute_rest(type, line, true).group;
    if (token_ != Token::end) fail(std::string("stray ") + describe() + " after the top group");
    return top;
  }

 private:
  struct Statement {
    bool is_group = false;
    LibertyGroup group;
    LibertyAttribute attribute;
  };

  std::string_view text_;
  const std::string& source_;
  std::size_t pos_ = 0;
  int line_ = 1;
  Token token_ = Token::end;
  std::string text_value_;
  int token_line_ = 1;

  [[noreturn]] void fail(const std::string& message) const { fail_at(token_line_, message); }
  [[noreturn]] void fail_at(int line, const std::string& message) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + message);
  }

  std::string describe() const {
    if (token_ == Token::word) return "word '" + text_value_ + "'";
    if (token_ == Token::string) return "string \"" + text_value_ + "\"";
    return token_name(token_);
  }

  // Whitespace, comments and backslash line continuations
  void skip_blank() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r') {
        ++pos_;
      } else if (c == '\\') {
        std::size_t next = pos_ + 1;
        while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' ||
                                       text_[next] == '\r'))
          ++next;
        if (next < text_.size() && text_[next] != '\n') fail_at(line_, "stray backslash");
        pos_ = next;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start_line = line_;
        std::size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string_view::npos)
          fail_at(start_line, "comment not closed before end of file");
        for (std::size_t i = pos_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = close + 2;
      } else {
        return;
      }
    }
  }

  void advance() {
    skip_blank();
    token_line_ = line_;
    text_value_.clear();
    if (pos_ >= text_.size()) {
      token_ = Token::end;
      return;
    }
    char c = text_[pos_];
    switch (c) {
      case '(': token_ = Token::open_paren; ++pos_; return;
      case ')': token_ = Token::close_paren; ++pos_; return;
      case '{': token_ = Token::open_brace; ++pos_; return;
      case '}': token_ = Token::close_brace; ++pos_; return;
      case ':': token_ = Token::colon; ++pos_; return;
      case ';': token_ = Token::semicolon; ++pos_; return;
      case ',': token_ = Token::comma; ++pos_; return;
      case '"': read_string(); return;
      default: break;
    }
    std::size_t start = pos_;
    while (pos_ < text_.size() && is_word_char(text_[pos_])) {
      if (text_[pos_] == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      ++pos_;
    }
    token_ = Token::word;
    text_value_.assign(text_.substr(start, pos_ - start));
  }

  // Quoted string; a backslash before a newline joins the lines
  void read_string() {
    int start_line = line_;
    ++pos_;
    while (pos_ < text_.size() && text_[pos_] != '"') {
      char c = text_[pos_];
      if (c == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '\n') {
        ++line_;
        pos_ += 2;
        continue;
      }
      if (c == '\\' && pos_ + 2 < text_.size() && text_[pos_ + 1] == '\r' &&
          text_[pos_ + 2] == '\n') {
        ++line_;
        pos_ += 3;
        continue;
      }
      if (c == '\n') ++line_;
      text_value_ += c;
      ++pos_;
    }
    if (pos_ >= text_.size()) fail_at(start_line, "string not closed before end of file");
    ++pos_;
    token_ = Token::string;
  }

  LibertyValue take_value(const std::string& owner) {
    if (token_ != Token::word && token_ != Token::string)
      fail("expected a value of " + owner + ", found " + describe());
    LibertyValue value{text_value_, token_ == Token::string};
    advance();
    return value;
  }

  // After `type (`: the argument list, then a group body or ';'
  Statement parse_group_or_attribute_rest(const std::string& type, int line, bool must_be_group) {
    std::vector<LibertyValue> args;
    advance();
    while (token_ != Token::close_paren) {
      if (!args.empty() && token_ == Token::comma) advance();
      args.push_back(take_value(type));
    }
    advance();
    Statement statement;
    if (token_ == Token::open_brace) {
      statement.is_group = true;
      statement.group.type = type;
      statement.group.args = std::move(args);
      statement.group.line = line;
      advance();
      parse_body(statement.group);
      return statement;
    }
    if (must_be_group) fail("expected '{' after " + type + " (...)");
    if (token_ != Token::semicolon)
      fail("expected ';' or '{' after " + type + " (...), found " + describe());
    advance();
    statement.attribute = LibertyAttribute{type, std::move(args), true, line};
    return statement;
  }

  void parse_body(LibertyGroup& group) {
    while (token_ != Token::close_brace) {
      if (token_ == Token::end)
        fail("end of file inside " + group.type + " (" + group.name() + ") opened at line " +
             std::to_string(group.line));
      if (token_ != Token::word)
        fail("expected an attribute or group name, found " + describe());
      std::string name = text_value_;
      int line = token_line_;
      advance();
      if (token_ == Token::colon) {
        advance();
        LibertyAttribute attribute{name, {take_value(name)}, false, line};
        if (token_ != Token::semicolon)
          fail("expected ';' after the value of " + name + ", found " + describe());
        advance();
        group.attributes.push_back(std::move(attribute));
      } else if (token_ == Token::open_paren) {
        Statement statement = parse_group_or_attribute_rest(name, line, false);
        if (statement.is_group)
          group.groups.push_back(std::move(statement.group));
        else
          group.attributes.push_back(std::move(statement.attribute));
      } else {
        fail("expected ':' or '(' after " + name + ", found " + describe());
      }
    }
    advance();
  }
};

}  // namespace

LibertyGroup parse_liberty(std::string_view text, const std::string& source) {
  return Parser(text, source).parse_file();
}

LibertyGroup read_liberty_file(const std::string& path) {
  return parse_liberty(read_text_file(path, "Liberty file"), path);
}

double liberty_number(const LibertyValue& value, const std::string& source, int line) {
  const char* begin = value.text.c_str();
  char* end = nullptr;
  errno = 0;
  double number = std::strtod(begin, &end);
  while (*end == ' ' || *end == '\t') ++end;
  if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(number))
    throw Error(source + ":" + std::to_string(line) + ": not a number: \"" + value.text + "\"");
  return number;
}

std::vector<double> liberty_number_list(const LibertyValue& value, const std::string& source,
                                        int line) {
  std::vector<double> numbers;
  const char* cursor = value.text.c_str();
  while (true) {
    while (*cursor == ' ' || *cursor == '\t' || *cursor == '\n') ++cursor;
    char* end = nullptr;
    errno = 0;
    double number = std::strtod(cursor, &end);
    if (end == cursor || errno == ERANGE || !std::isfinite(number))
      throw Error(source + ":" + std::to_string(line) + ": not a number list: \"" + value.text +
                  "\"");
    numbers.push_back(number);
    cursor = end;
    while (*cursor == ' ' || *cursor == '\t' || *cursor == '\n') ++cursor;
    if (*cursor == '\0') return numbers;
    if (*cursor != ',')
      throw Error(source + ":" + std::to_string(line) + ": not a number list: \"" + value.text +
                  "\"");
    ++cursor;
  }
}

}  // namespace ct
