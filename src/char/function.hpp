#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace aslew::chr {

// a Boolean function in Liberty syntax: ! & * | + ^, parentheses, pin names, 0 and 1
class Function {
public:
    // throws Error(file, line, ...) on a syntax error
    static Function parse(const std::string& text, const std::string& file, int line);

    bool evaluate(const std::map<std::string, bool>& values) const;
    std::set<std::string> pins() const;
    std::string liberty() const;
    std::string verilog() const;

    struct Node {
        char op = 0;  // 'v' pin, 'c' constant, '!' not, '&', '|', '^'
        std::string pin;
        bool constant = false;
        std::vector<Node> operands;
    };

private:
    Node root_;
};

}
