#include "char/deck.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace aslew::chr {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}

std::string deck_header(const std::string& title, const Corner& corner, const std::string& netlist, const std::vector<Supply>& supplies) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("", 0, "$PDK_ROOT is not set");
    std::ostringstream out;
    out << "* " << title << "\n";
    out << ".lib \"" << root << "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" " << model_section(corner) << "\n";
    out << ".include \"" << netlist << "\"\n";
    out << ".temp " << significant(corner.temp, 9) << "\n";
    out << supply_sources(corner, supplies);
    return out.str();
}

namespace {

std::string instance(const std::string& cell, const std::vector<std::string>& ports) {
    std::string line = "xcell";
    for (const std::string& p : ports) line += " " + p;
    return line + " " + cell + "\n";
}

// the signal ports a deck drives or loads
void check_ports(const Transient& t) {
    auto has = [&](const std::string& p) { return std::find(t.ports.begin(), t.ports.end(), p) != t.ports.end(); };
    for (const Supply& supply : t.supplies) {
        if (!has(supply.port)) throw Error(t.netlist, 0, "subckt " + t.cell + " has no port " + supply.port);
    }
    for (const std::string& p : {t.arc.input, t.arc.output}) {
        if (!has(p)) throw Error(t.netlist, 0, "subckt " + t.cell + " has no port " + p);
    }
    for (const auto& [pin, level] : t.arc.side) {
        if (!has(pin)) throw Error(t.netlist, 0, "subckt " + t.cell + " has no port " + pin);
    }
}

// the measure that an ngspice error line is about, or ""
std::string failed_measure(const std::string& line) {
    static const std::regex patterns[] = {std::regex(R"(^Error: measure\s+(\w+)\s)"),
                                          std::regex(R"(^Error: &(\w+): no such variable\.)"),
                                          std::regex(R"(^\s*meas tran (\w+) .*failed!\s*$)")};
    std::smatch match;
    for (const std::regex& pattern : patterns) {
        if (std::regex_search(line, match, pattern)) return match[1];
    }
    return "";
}

}

std::map<std::pair<int, std::string>, double> read_values(const std::string& log, const std::string& log_name,
                                                          const std::set<std::string>& names, int count,
                                                          const std::set<std::string>& optional) {
    std::map<std::pair<int, std::string>, double> values;
    std::istringstream in(log);
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (line.rfind("aslew ", 0) == 0) {
            std::istringstream words(line.substr(6));
            std::string index_text, name, value_text, extra;
            if (!(words >> index_text >> name)) throw Error(log_name, number_of_line, "garbled result line: " + line);
            if (!(words >> value_text)) {
                // a measure that may fail prints no value
                if (optional.count(name)) continue;
                throw Error(log_name, number_of_line, "garbled result line: " + line);
            }
            if (words >> extra) throw Error(log_name, number_of_line, "garbled result line: " + line);
            char* end = nullptr;
            const long index = std::strtol(index_text.c_str(), &end, 10);
            if (*end || index < 0 || index >= count) throw Error(log_name, number_of_line, "bad point index in: " + line);
            if (!names.count(name) && !optional.count(name)) {
                throw Error(log_name, number_of_line, "unknown value " + name + " in: " + line);
            }
            const double value = std::strtod(value_text.c_str(), &end);
            if (value_text.empty() || *end || !std::isfinite(value)) {
                throw Error(log_name, number_of_line, "no number for " + name + " in: " + line);
            }
            if (!values.emplace(std::make_pair(static_cast<int>(index), name), value).second) {
                throw Error(log_name, number_of_line, name + " of point " + index_text + " appears twice");
            }
            continue;
        }
        if (optional.count(failed_measure(line))) continue;
        const std::string low = lower(line);
        if (low.find("error") != std::string::npos || low.find("fail") != std::string::npos ||
            low.find("too small") != std::string::npos) {
            throw Error(log_name, number_of_line, "ngspice: " + line);
        }
    }
    for (int i = 0; i < count; ++i) {
        for (const std::string& name : names) {
            if (!values.count({i, name})) throw Error(log_name, 0, "no value " + name + " for point " + std::to_string(i));
        }
    }
    return values;
}

std::string supply_sources(const Corner& corner, const std::vector<Supply>& supplies) {
    std::string text;
    for (const Supply& supply : supplies) {
        text += source_of(supply.port) + " " + supply.port + " 0 " + (supply.high ? significant(corner.vdd, 9) : "0") + "\n";
    }
    return text;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw Error(netlist, 0, "cannot read the extracted netlist");
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::istringstream words(line);
        std::string first, name;
        if (!(words >> first >> name) || lower(first) != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port) {
            if (port.find('=') != std::string::npos) break;
            ports.push_back(port);
        }
        if (ports.empty()) throw Error(netlist, number_of_line, "subckt " + cell + " has no ports");
        return ports;
    }
    throw Error(netlist, 0, "no .subckt " + cell);
}

double ramp_ns(const Settings& settings, double slew_ns) {
    return slew_ns * 100.0 / (settings.slew_upper - settings.slew_lower);
}

std::string when(const std::map<std::string, bool>& state) {
    std::string text;
    for (const auto& [pin, level] : state) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return text;
}

std::string state_name(const std::map<std::string, bool>& state) {
    std::string name;
    for (const auto& [pin, level] : state) name += "_" + pin + (level ? "1" : "0");
    return name;
}

std::vector<std::map<std::string, bool>> level_states(const std::vector<std::string>& pins, const std::string& except) {
    std::vector<std::string> others;
    for (const std::string& p : pins) if (p != except) others.push_back(p);
    std::vector<std::map<std::string, bool>> states;
    for (unsigned state = 0; state < (1u << others.size()); ++state) {
        std::map<std::string, bool> levels;
        for (size_t k = 0; k < others.size(); ++k) levels[others[k]] = (state >> k) & 1u;
        states.push_back(levels);
    }
    return states;
}

std::vector<Arc> arcs(const Cell& cell, const Output& output, const std::string& input) {
    std::vector<Arc> found;
    for (std::map<std::string, bool> values : level_states(cell.inputs, input)) {
        values[input] = false;
        const bool low = output.function.evaluate(values);
        values[input] = true;
        const bool high = output.function.evaluate(values);
        if (low == high) continue;
        Arc arc;
        arc.input = input;
        arc.output = output.pin;
        arc.positive = high;
        values.erase(input);
        arc.side = values;
        found.push_back(arc);
    }
    return found;
}

Timing timing(const Settings& settings, const Transient& transient) {
    Timing t;
    t.start_ns = 0.05;
    t.ramp_ns = ramp_ns(settings, transient.slew_ns);
    t.step_ns = std::min(0.002, t.ramp_ns / 20.0);
    for (double load : transient.loads_pf) {
        t.windows_ns.push_back(t.ramp_ns + settings.settle_ns + settings.settle_ns_per_pf * load);
    }
    return t;
}

std::string transient_deck(const Settings& settings, const Corner& corner, const Transient& transient) {
    check_ports(transient);
    const Timing t = timing(settings, transient);
    const double vdd = corner.vdd;
    const double mid = vdd * settings.delay_threshold / 100.0;
    const double low = vdd * settings.slew_lower / 100.0;
    const double high = vdd * settings.slew_upper / 100.0;
    const std::string& in = transient.arc.input;
    const std::string& out = transient.arc.output;
    auto ns = [](double v) { return significant(v * 1e-9, 9); };
    // one pulse: the input rises at t1 and falls at t2, one window later
    auto pulse = [&](double window) {
        return significant(0, 9) + " " + significant(vdd, 9) + " " + ns(t.start_ns) + " " + ns(t.ramp_ns) + " " + ns(t.ramp_ns) + " " +
               ns(window - t.ramp_ns) + " " + ns(3 * window + t.start_ns);
    };

    std::ostringstream deck;
    deck << deck_header(transient.title, corner, transient.netlist, transient.supplies);
    deck << "vin " << in << " 0 pulse(" << pulse(t.windows_ns.front()) << ")\n";
    for (const auto& [pin, level] : transient.arc.side) {
        deck << "vside_" << pin << " " << pin << " 0 " << (level ? significant(vdd, 9) : "0") << "\n";
    }
    deck << instance(transient.cell, transient.ports);
    deck << "cload " << out << " 0 " << significant(transient.loads_pf.front() * 1e-12, 9) << "\n";
    deck << ".control\nset num_threads=1\n";

    // edge 1 is the input's rise, edge 2 its fall
    const std::string first = transient.arc.positive ? "rise" : "fall";
    const std::string second = transient.arc.positive ? "fall" : "rise";
    for (size_t k = 0; k < transient.loads_pf.size(); ++k) {
        const double window = t.windows_ns[k];
        const double t1 = t.start_ns, t2 = t1 + window, end = t2 + window;
        deck << "alter cload " << significant(transient.loads_pf[k] * 1e-12, 9) << "\n";
        deck << "alter @vin[pulse] = [ " << pulse(window) << " ]\n";
        // the largest step is bounded, or fast edges get too few points for 2 ps
        const double largest = std::max({t.step_ns, 0.005, settings.window_steps > 0 ? window / settings.window_steps : 0.0});
        deck << "tran " << ns(t.step_ns) << " " << ns(end) << " 0 " << ns(largest) << "\n";
        const double starts[2] = {t1, t2};
        const double stops[2] = {t2, end};
        const std::string edges[2] = {first, second};
        const std::string inputs[2] = {"rise", "fall"};
        for (int e = 0; e < 2; ++e) {
            const std::string n = std::to_string(e + 1);
            const std::string td = " td=" + ns(starts[e]);
            const bool rising = edges[e] == "rise";
            deck << "meas tran delay" << n << " trig v(" << in << ") val=" << significant(mid, 9) << td << " " << inputs[e]
                 << "=1 targ v(" << out << ") val=" << significant(mid, 9) << td << " " << edges[e] << "=1\n";
            deck << "meas tran slew" << n << " trig v(" << out << ") val=" << significant(rising ? low : high, 9) << td << " "
                 << edges[e] << "=1 targ v(" << out << ") val=" << significant(rising ? high : low, 9) << td << " " << edges[e]
                 << "=1\n";
            deck << "meas tran supply" << n << " integ i(" << supply_source(transient.supplies) << ") from=" << ns(starts[e]) << " to=" << ns(stops[e]) << "\n";
            deck << "meas tran input" << n << " integ i(vin) from=" << ns(starts[e]) << " to=" << ns(stops[e]) << "\n";
            deck << "meas tran final" << n << " find v(" << out << ") at=" << ns(stops[e] - 0.001) << "\n";
            for (const char* name : {"delay", "slew", "supply", "input", "final"}) {
                deck << "echo \"aslew " << k << " " << name << n << " $&" << name << n << "\"\n";
            }
        }
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

std::vector<Point> parse_transient(const std::string& log, const std::string& log_name, const Settings& settings,
                                   const Corner& corner, const Transient& transient) {
    std::set<std::string> names;
    for (const char* name : {"delay", "slew", "supply", "input", "final"}) {
        names.insert(std::string(name) + "1");
        names.insert(std::string(name) + "2");
    }
    const int count = static_cast<int>(transient.loads_pf.size());
    const auto values = read_values(log, log_name, names, count);
    const Timing t = timing(settings, transient);
    const double vdd = corner.vdd;
    const double tolerance = vdd * settings.settled_pct / 100.0;

    std::vector<Point> points;
    for (int k = 0; k < count; ++k) {
        auto v = [&](const std::string& name) { return values.at({k, name}); };
        const double load = transient.loads_pf[k] * 1e-12;
        Point p;
        p.window_ns = t.windows_ns[k];
        for (int e = 1; e <= 2; ++e) {
            const std::string n = std::to_string(e);
            const bool rising = transient.arc.positive == (e == 1);
            const double rail = rising ? vdd : 0.0;
            if (std::fabs(v("final" + n) - rail) > tolerance) {
                throw Error(log_name, 0, "point " + std::to_string(k) + ": the output ends edge " + n + " at " +
                                             significant(v("final" + n), 9) + " V, not within " +
                                             significant(settings.settled_pct, 9) + " % of " + significant(rail, 9) + " V");
            }
            if (!(v("slew" + n) > 0)) throw Error(log_name, 0, "point " + std::to_string(k) + ": slew" + n + " is not positive");
            const double supplied = -vdd * v("supply" + n);
            const double energy = (supplied - (rising ? load * vdd * vdd : 0.0)) * 1e12;
            const double delay = v("delay" + n) * 1e9;
            const double slew = v("slew" + n) * 1e9;
            (rising ? p.delay_rise : p.delay_fall) = delay;
            (rising ? p.transition_rise : p.transition_fall) = slew;
            (rising ? p.energy_rise : p.energy_fall) = energy;
        }
        // the source's current flows into the cell as negative while the input rises
        p.input_rise_pf = -v("input1") / vdd * 1e12;
        p.input_fall_pf = v("input2") / vdd * 1e12;
        if (!(p.input_rise_pf > 0) || !(p.input_fall_pf > 0)) {
            throw Error(log_name, 0, "point " + std::to_string(k) + ": the input charge has the wrong sign");
        }
        points.push_back(p);
    }
    return points;
}

Point worst_of(const std::vector<Point>& states) {
    if (states.empty()) throw Error("", 0, "no side states to pick the worst of");
    Point worst = states.front();
    for (const Point& p : states) {
        worst.delay_rise = std::max(worst.delay_rise, p.delay_rise);
        worst.delay_fall = std::max(worst.delay_fall, p.delay_fall);
        worst.transition_rise = std::max(worst.transition_rise, p.transition_rise);
        worst.transition_fall = std::max(worst.transition_fall, p.transition_fall);
        worst.energy_rise = std::max(worst.energy_rise, p.energy_rise);
        worst.energy_fall = std::max(worst.energy_fall, p.energy_fall);
        worst.input_rise_pf = std::max(worst.input_rise_pf, p.input_rise_pf);
        worst.input_fall_pf = std::max(worst.input_fall_pf, p.input_fall_pf);
        worst.window_ns = std::max(worst.window_ns, p.window_ns);
    }
    return worst;
}

std::string leakage_deck(const Corner& corner, const std::string& netlist, const std::vector<std::string>& ports,
                         const std::vector<Supply>& supplies, const std::string& cell,
                         const std::vector<std::map<std::string, bool>>& states) {
    std::ostringstream deck;
    deck << deck_header("aslew char: leakage of " + cell + " at " + corner.name, corner, netlist, supplies);
    if (!states.empty()) {
        for (const auto& [pin, level] : states.front()) {
            if (std::find(ports.begin(), ports.end(), pin) == ports.end()) {
                throw Error(netlist, 0, "subckt " + cell + " has no port " + pin);
            }
            deck << "vpin_" << pin << " " << pin << " 0 0\n";
        }
    }
    deck << instance(cell, ports);
    deck << ".control\nset num_threads=1\n";
    for (size_t k = 0; k < states.size(); ++k) {
        for (const auto& [pin, level] : states[k]) {
            deck << "alter vpin_" << pin << " " << (level ? significant(corner.vdd, 9) : "0") << "\n";
        }
        deck << "op\nlet current = " << supply_source(supplies) << "#branch\necho \"aslew " << k << " current $&current\"\n";
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

std::vector<double> parse_leakage(const std::string& log, const std::string& log_name, const Corner& corner, size_t states) {
    const std::set<std::string> names = {"current"};
    const auto values = read_values(log, log_name, names, static_cast<int>(states));
    std::vector<double> power;
    for (size_t k = 0; k < states; ++k) power.push_back(-corner.vdd * values.at({static_cast<int>(k), "current"}) * 1e12);
    return power;
}

std::string spiceinit() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("", 0, "$PDK_ROOT is not set");
    const std::string osdi = std::string(root) + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    return "osdi '" + osdi + "psp103.osdi'\nosdi '" + osdi + "psp103_nqs.osdi'\n";
}

}
