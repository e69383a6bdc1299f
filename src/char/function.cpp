#include "char/function.hpp"

#include "util/error.hpp"

#include <cctype>
#include <stdexcept>

namespace aslew::chr {

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::string& file, int line) : text_(text), file_(file), line_(line) {}

    Function::Node whole() {
        Function::Node node = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool take(const std::string& ops) {
        skip();
        if (at_ < text_.size() && ops.find(text_[at_]) != std::string::npos) {
            ++at_;
            return true;
        }
        return false;
    }

    Function::Node join(char op, Function::Node left, Function::Node right) {
        if (left.op == op) {
            left.operands.push_back(std::move(right));
            return left;
        }
        Function::Node node;
        node.op = op;
        node.operands = {std::move(left), std::move(right)};
        return node;
    }

    Function::Node either() {
        Function::Node node = exclusive();
        while (take("|+")) node = join('|', std::move(node), exclusive());
        return node;
    }

    Function::Node exclusive() {
        Function::Node node = both();
        while (take("^")) node = join('^', std::move(node), both());
        return node;
    }

    Function::Node both() {
        Function::Node node = unary();
        while (take("&*")) node = join('&', std::move(node), unary());
        return node;
    }

    Function::Node unary() {
        if (take("!")) {
            Function::Node node;
            node.op = '!';
            node.operands.push_back(unary());
            return node;
        }
        if (take("(")) {
            Function::Node node = either();
            if (!take(")")) fail("missing ')'");
            return node;
        }
        skip();
        size_t end = at_;
        while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_')) ++end;
        if (end == at_) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "unexpected end");
        const std::string word = text_.substr(at_, end - at_);
        at_ = end;
        Function::Node node;
        if (word == "0" || word == "1") {
            node.op = 'c';
            node.constant = word == "1";
        } else if (std::isalpha(static_cast<unsigned char>(word[0])) || word[0] == '_') {
            node.op = 'v';
            node.pin = word;
        } else {
            fail("bad name \"" + word + "\"");
        }
        return node;
    }

    [[noreturn]] void fail(const std::string& what) {
        throw Error(file_, line_, "function \"" + text_ + "\": " + what);
    }

    const std::string& text_;
    std::string file_;
    int line_;
    size_t at_ = 0;
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& values) {
    switch (node.op) {
    case 'c':
        return node.constant;
    case 'v': {
        const auto it = values.find(node.pin);
        if (it == values.end()) throw std::logic_error("no value for pin " + node.pin);
        return it->second;
    }
    case '!':
        return !evaluate_node(node.operands[0], values);
    case '&':
        for (const auto& o : node.operands) if (!evaluate_node(o, values)) return false;
        return true;
    case '|':
        for (const auto& o : node.operands) if (evaluate_node(o, values)) return true;
        return false;
    default: {
        bool odd = false;
        for (const auto& o : node.operands) odd ^= evaluate_node(o, values);
        return odd;
    }
    }
}

void collect(const Function::Node& node, std::set<std::string>& pins) {
    if (node.op == 'v') pins.insert(node.pin);
    for (const auto& o : node.operands) collect(o, pins);
}

std::string print(const Function::Node& node, bool verilog, bool inner) {
    switch (node.op) {
    case 'c':
        return verilog ? (node.constant ? "1'b1" : "1'b0") : (node.constant ? "1" : "0");
    case 'v':
        return node.pin;
    case '!':
        return std::string(verilog ? "~" : "!") + print(node.operands[0], verilog, true);
    default: {
        std::string op = node.op == '&' ? "&" : node.op == '|' ? "|" : "^";
        std::string text;
        for (size_t i = 0; i < node.operands.size(); ++i) {
            if (i) text += verilog ? " " + op + " " : op;
            text += print(node.operands[i], verilog, true);
        }
        return inner ? "(" + text + ")" : text;
    }
    }
}

}

Function Function::parse(const std::string& text, const std::string& file, int line) {
    Function f;
    f.root_ = Parser(text, file, line).whole();
    return f;
}

bool Function::evaluate(const std::map<std::string, bool>& values) const { return evaluate_node(root_, values); }

std::set<std::string> Function::pins() const {
    std::set<std::string> pins;
    collect(root_, pins);
    return pins;
}

std::string Function::liberty() const { return print(root_, false, false); }

std::string Function::verilog() const { return print(root_, true, false); }

}
