#include "sym/sym.hpp"

#include "util/error.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace aslew::sym {

namespace {

class Expression {
public:
    Expression(const std::string& text, const std::map<std::string, double>& parameters, const std::string& file,
               int line)
        : text_(text), parameters_(parameters), file_(file), line_(line) {}

    double run() {
        const double value = sum();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + text_.substr(at_) + "'");
        return value;
    }

private:
    double sum() {
        double value = product();
        for (;;) {
            skip();
            if (take('+')) value += product();
            else if (take('-')) value -= product();
            else return value;
        }
    }

    double product() {
        double value = factor();
        for (;;) {
            skip();
            if (take('*')) value *= factor();
            else if (take('/')) {
                const double divisor = factor();
                if (divisor == 0) fail("division by zero");
                value /= divisor;
            } else return value;
        }
    }

    double factor() {
        skip();
        if (take('-')) return -factor();
        if (take('(')) {
            const double value = sum();
            skip();
            if (!take(')')) fail("missing ')'");
            return value;
        }
        if (at_ < text_.size() && (std::isdigit(static_cast<unsigned char>(text_[at_])) || text_[at_] == '.')) {
            const size_t start = at_;
            while (at_ < text_.size() && (std::isdigit(static_cast<unsigned char>(text_[at_])) || text_[at_] == '.')) ++at_;
            const std::string digits = text_.substr(start, at_ - start);
            if (digits == "." || std::count(digits.begin(), digits.end(), '.') > 1) fail("bad number '" + digits + "'");
            const double value = std::strtod(digits.c_str(), nullptr);
            if (!std::isfinite(value)) fail("number out of range");
            return value;
        }
        const size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (start == at_) fail("expected a number or a parameter");
        const std::string name = text_.substr(start, at_ - start);
        const auto it = parameters_.find(name);
        if (it == parameters_.end()) fail("unknown parameter " + name);
        return it->second;
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool take(char c) {
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    [[noreturn]] void fail(const std::string& why) {
        throw Error(file_, line_, "in expression \"" + text_ + "\": " + why);
    }

    const std::string& text_;
    const std::map<std::string, double>& parameters_;
    const std::string& file_;
    int line_;
    size_t at_ = 0;
};

bool is_name(const std::string& word) {
    if (word.empty() || !(std::isalpha(static_cast<unsigned char>(word[0])) || word[0] == '_')) return false;
    for (char c : word) {
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    }
    return true;
}

int integer(const std::string& word, const std::string& file, int line, const std::string& what) {
    if (word.empty() || word.size() > 6) throw Error(file, line, "bad " + what + " '" + word + "'");
    for (char c : word) {
        if (!std::isdigit(static_cast<unsigned char>(c))) throw Error(file, line, "bad " + what + " '" + word + "'");
    }
    return std::stoi(word);
}

// NAME{PARAMETER} becomes NAME followed by the parameter's whole value
std::string substitute(const std::string& word, const std::map<std::string, double>& parameters, const std::string& file,
                       int line) {
    std::string out;
    for (size_t i = 0; i < word.size();) {
        if (word[i] != '{') {
            out += word[i++];
            continue;
        }
        const size_t close = word.find('}', i);
        if (close == std::string::npos) throw Error(file, line, "missing '}' in '" + word + "'");
        const std::string name = word.substr(i + 1, close - i - 1);
        const auto it = parameters.find(name);
        if (it == parameters.end()) throw Error(file, line, "unknown parameter " + name + " in '" + word + "'");
        const double value = it->second;
        if (value != std::floor(value) || value < 0 || value > 1e6) {
            throw Error(file, line, "parameter " + name + " in '" + word + "' is not a whole number");
        }
        out += std::to_string(static_cast<long>(value));
        i = close + 1;
    }
    return out;
}

void expect_x(const std::string& word, const std::string& file, int line) {
    if (word.size() >= 2 && (word[0] == 'c' || word[0] == 'v')) {
        std::string digits = word.substr(1);
        if (word[0] == 'c' && (digits.back() == '+' || digits.back() == '-')) digits.pop_back();
        integer(digits, file, line, "horizontal position");
        return;
    }
    throw Error(file, line, "bad horizontal position '" + word + "' (cK, cK+, cK- or vK)");
}

void expect_y(const std::string& word, const std::string& file, int line) {
    if (word == "n" || word == "p") return;
    if (word.size() >= 2 && word[0] == 't') {
        integer(word.substr(1), file, line, "track");
        return;
    }
    throw Error(file, line, "bad vertical position '" + word + "' (tK, n or p)");
}

void expect_track(const std::string& word, char kind, const std::string& file, int line) {
    if (word.size() < 2 || word[0] != kind) {
        throw Error(file, line, std::string("expected a track ") + kind + "K, got '" + word + "'");
    }
    integer(word.substr(1), file, line, "track");
}

}

double evaluate(const std::string& expression, const std::map<std::string, double>& parameters,
                const std::string& file, int line) {
    return Expression(expression, parameters, file, line).run();
}

Source parse(const std::string& path, const std::map<std::string, double>& overrides,
             const std::map<std::string, double>& predefined) {
    std::ifstream in(path);
    if (!in) throw Error(path, 0, "cannot read");

    Source source;
    source.path = path;
    source.parameters = predefined;
    std::set<std::string> declared_parameters;
    std::set<std::string> nets = {"VDD", "VSS"};
    std::set<std::string> port_names;

    auto require_net = [&](const std::string& net, int line) {
        if (!nets.count(net)) throw Error(path, line, "unknown net " + net);
    };

    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        const size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words_in(text);
        std::vector<std::string> words;
        for (std::string w; words_in >> w;) words.push_back(w);
        if (words.empty()) continue;
        const std::string keyword = words[0];
        if (!source.lines.count(keyword)) source.lines[keyword] = line;
        auto arity = [&](size_t least, size_t most) {
            if (words.size() < least + 1 || words.size() > most + 1) {
                throw Error(path, line, keyword + " takes " + std::to_string(least) +
                                            (most != least ? " to " + std::to_string(most) : "") + " arguments");
            }
        };
        auto declare = [&](const std::string& net) {
            if (!is_name(net)) throw Error(path, line, "bad net name '" + net + "'");
            if (nets.count(net)) throw Error(path, line, "net " + net + " declared twice");
            nets.insert(net);
        };

        if (keyword == "cell") {
            arity(1, 1);
            if (!source.cell.empty()) throw Error(path, line, "cell given twice");
            source.cell = substitute(words[1], source.parameters, path, line);
            if (!is_name(source.cell)) throw Error(path, line, "bad cell name '" + source.cell + "'");
        } else if (keyword == "pitches") {
            arity(1, 1);
            if (source.pitches != 0) throw Error(path, line, "pitches given twice");
            const double pitches = evaluate(words[1], source.parameters, path, line);
            if (pitches != std::floor(pitches)) throw Error(path, line, "bad pitch count '" + words[1] + "'");
            if (pitches < 1 || pitches > 64) throw Error(path, line, "pitches must be 1 to 64");
            source.pitches = static_cast<int>(pitches);
        } else if (keyword == "shift") {
            arity(1, 1);
            if (source.lines.at("shift") != line) throw Error(path, line, "shift given twice");
            source.shift = words[1];
            evaluate(source.shift, source.parameters, path, line);
        } else if (keyword == "param") {
            if (words.size() != 3) throw Error(path, line, "param takes a name and one expression without spaces");
            const std::string& name = words[1];
            if (!is_name(name)) throw Error(path, line, "bad parameter name '" + name + "'");
            if (predefined.count(name)) throw Error(path, line, "parameter " + name + " comes from spec.toml");
            if (declared_parameters.count(name)) throw Error(path, line, "parameter " + name + " declared twice");
            const std::string& expression = words[2];
            declared_parameters.insert(name);
            const auto o = overrides.find(name);
            source.parameters[name] =
                o != overrides.end() ? o->second : evaluate(expression, source.parameters, path, line);
        } else if (keyword == "input" || keyword == "output") {
            arity(1, 64);
            for (size_t i = 1; i < words.size(); ++i) {
                declare(words[i]);
                port_names.insert(words[i]);
                source.ports.push_back({words[i], keyword == "input" ? "INPUT" : "OUTPUT", line});
            }
        } else if (keyword == "net") {
            arity(1, 64);
            for (size_t i = 1; i < words.size(); ++i) {
                declare(words[i]);
                source.internal_nets.push_back(words[i]);
            }
        } else if (keyword == "nmos" || keyword == "pmos") {
            if (words.size() < 5 || words.size() % 2 == 0) {
                throw Error(path, line, keyword + " takes a width and diffusion, gate, ..., diffusion");
            }
            Row row;
            row.line = line;
            row.pmos = keyword == "pmos";
            row.width = words[1];
            evaluate(row.width, source.parameters, path, line);
            for (size_t i = 2; i < words.size(); ++i) {
                const std::string& w = words[i];
                if ((i - 2) % 2 == 0) {
                    const bool bare = w.size() > 2 && w.front() == '(' && w.back() == ')';
                    const std::string net = bare ? w.substr(1, w.size() - 2) : w;
                    require_net(net, line);
                    row.diffusions.push_back(net);
                    row.contacted.push_back(!bare);
                } else if (w == "-") {
                    Gate gate;
                    gate.cut = true;
                    row.gates.push_back(gate);
                } else {
                    Gate gate;
                    const size_t open = w.find('(');
                    gate.net = w.substr(0, open);
                    require_net(gate.net, line);
                    if (open != std::string::npos) {
                        if (w.back() != ')') throw Error(path, line, "bad gate '" + w + "'");
                        std::istringstream settings(w.substr(open + 1, w.size() - open - 2));
                        for (std::string item; std::getline(settings, item, ',');) {
                            const size_t equals = item.find('=');
                            if (equals == std::string::npos) throw Error(path, line, "bad gate setting '" + item + "'");
                            const std::string key = item.substr(0, equals);
                            const std::string value = item.substr(equals + 1);
                            evaluate(value, source.parameters, path, line);
                            if (key == "l") gate.length = value;
                            else if (key == "w") gate.width = value;
                            else throw Error(path, line, "unknown gate setting '" + key + "'");
                        }
                    }
                    row.gates.push_back(gate);
                }
            }
            source.rows.push_back(row);
        } else if (keyword == "gate") {
            arity(3, 4);
            GateContact c;
            c.line = line;
            c.net = words[1];
            require_net(c.net, line);
            c.column = integer(words[2], path, line, "column");
            c.track = words[3];
            expect_track(c.track, 't', path, line);
            if (words.size() == 5) {
                c.place = words[4];
                if (c.place.size() >= 2 && c.place[0] == 'c') integer(c.place.substr(1), path, line, "column");
                else if (c.place != "left" && c.place != "right") expect_track(c.place, 'v', path, line);
            }
            source.contacts.push_back(c);
        } else if (keyword == "poly") {
            arity(4, 4);
            PolyBar b;
            b.line = line;
            b.net = words[1];
            require_net(b.net, line);
            b.from = integer(words[2], path, line, "column");
            b.to = integer(words[3], path, line, "column");
            b.track = words[4];
            expect_track(b.track, 't', path, line);
            source.bars.push_back(b);
        } else if (keyword == "m1" || keyword == "m2") {
            if (words.size() < 6 || words.size() % 2 != 0) {
                throw Error(path, line, keyword + " takes a net and two or more points, each X Y");
            }
            Wire wire;
            wire.line = line;
            wire.metal = keyword == "m1" ? 1 : 2;
            wire.net = words[1];
            require_net(wire.net, line);
            for (size_t i = 2; i + 1 < words.size(); i += 2) {
                expect_x(words[i], path, line);
                expect_y(words[i + 1], path, line);
                wire.points.push_back({words[i], words[i + 1]});
            }
            source.wires.push_back(wire);
        } else if (keyword == "via1") {
            arity(3, 4);
            Via via;
            via.line = line;
            via.net = words[1];
            require_net(via.net, line);
            expect_x(words[2], path, line);
            expect_y(words[3], path, line);
            via.at = {words[2], words[3]};
            if (words.size() == 5) {
                if (words[4] != "horizontal") throw Error(path, line, "via1 takes 'horizontal' after its point, not '" + words[4] + "'");
                via.horizontal = true;
            }
            source.vias.push_back(via);
        } else if (keyword == "pin") {
            arity(3, 4);
            Pin pin;
            pin.line = line;
            pin.net = words[1];
            require_net(pin.net, line);
            if (!port_names.count(pin.net)) throw Error(path, line, "pin on " + pin.net + ", which is not a port");
            pin.across = words[2];
            pin.vertical = !pin.across.empty() && pin.across[0] == 'v';
            expect_track(pin.across, pin.vertical ? 'v' : 't', path, line);
            pin.from = words[3];
            pin.to = words.size() == 5 ? words[4] : words[3];
            expect_track(pin.from, pin.vertical ? 't' : 'v', path, line);
            expect_track(pin.to, pin.vertical ? 't' : 'v', path, line);
            source.pins.push_back(pin);
        } else if (keyword == "tap") {
            arity(2, 2);
            Tap tap;
            tap.line = line;
            tap.net = words[1];
            if (tap.net != "VDD" && tap.net != "VSS") throw Error(path, line, "a tap connects VDD or VSS, not " + tap.net);
            tap.track = words[2];
            expect_track(tap.track, 't', path, line);
            source.taps.push_back(tap);
        } else {
            throw Error(path, line, "unknown keyword " + keyword);
        }
    }
    if (in.bad()) throw Error(path, line, "read error");

    for (const auto& [name, value] : overrides) {
        if (!declared_parameters.count(name)) throw Error(path, 0, "no parameter " + name + " to override");
    }
    if (source.cell.empty()) throw Error(path, 0, "no cell name");
    if (source.pitches == 0) throw Error(path, 0, "no pitches");
    if (source.rows.empty() && source.taps.empty()) throw Error(path, 0, "no device rows or taps");
    if (!source.rows.empty() && !source.taps.empty()) {
        throw Error(path, source.taps.front().line, "a row slice carries no taps; they belong in the tap cell");
    }
    for (const Port& port : source.ports) {
        bool pinned = false;
        for (const Pin& pin : source.pins) pinned = pinned || pin.net == port.name;
        if (!pinned) throw Error(path, port.line, "port " + port.name + " has no pin");
    }
    return source;
}

}
