#include "char/scenario.hpp"

#include "char/deck.hpp"
#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

namespace aslew::chr {

namespace {

std::string seconds(double ns) { return significant(ns * 1e-9, 9); }

double ramp_ns(double slew_ns, double slew_lower, double slew_upper) { return slew_ns * 100.0 / (slew_upper - slew_lower); }

// the conductance of a pull, siemens, and the time it takes to let go, ns
constexpr double pull_siemens = 0.01;
constexpr double pull_release_ns = 0.05;

// the conductances toward 0 and toward the supply that one scenario gives a pulled pin
std::pair<std::string, std::string> pull_waves(const Scenario& s, const std::string& pin) {
    const std::string off = "0 0 1000 0";
    for (const Pull& p : s.pulls) {
        if (p.pin != pin) continue;
        const std::string g = significant(pull_siemens, 9);
        const std::string on = "0 " + g + " " + seconds(p.release_ns) + " " + g + " " + seconds(p.release_ns + pull_release_ns) + " 0 1000 0";
        return p.high ? std::make_pair(off, on) : std::make_pair(on, off);
    }
    return {off, off};
}

}

std::string pwl(const Wave& wave, double vdd, double slew_lower, double slew_upper) {
    struct Point {
        double time;
        double level;
    };
    std::vector<Point> points = {{0, wave.initial ? vdd : 0.0}};
    bool level = wave.initial;
    double last_crossing = 0;
    for (const Edge& e : wave.edges) {
        const double half = ramp_ns(e.slew_ns, slew_lower, slew_upper) / 2;
        if (e.rising == level) {
            throw Error("", 0, "pin " + wave.pin + " has two edges the same way at " + significant(e.time_ns, 6) + " ns");
        }
        if (e.time_ns <= last_crossing || e.time_ns - half <= 0) {
            throw Error("", 0, "pin " + wave.pin + ": the edge at " + significant(e.time_ns, 6) + " ns comes too early");
        }
        const Point start = {e.time_ns - half, level ? vdd : 0.0};
        const Point end = {e.time_ns + half, level ? 0.0 : vdd};
        // an edge that starts before the last one ends cuts it short, as a short pulse with slow edges does
        const Point previous = points.back();
        if (points.size() >= 2 && start.time <= previous.time) {
            const Point before = points[points.size() - 2];
            const double rate_before = (previous.level - before.level) / (previous.time - before.time);
            const double rate = (end.level - start.level) / (end.time - start.time);
            const double time = (start.level - before.level + rate_before * before.time - rate * start.time) / (rate_before - rate);
            points.back() = {time, before.level + rate_before * (time - before.time)};
        } else {
            points.push_back(start);
        }
        points.push_back(end);
        level = e.rising;
        last_crossing = e.time_ns;
    }
    std::string text;
    for (const Point& p : points) text += (text.empty() ? "" : " ") + seconds(p.time) + " " + significant(p.level, 9);
    return text;
}

std::string scenario_deck(const Settings& settings, const Corner& corner, const std::string& netlist,
                          const std::vector<std::string>& ports, const std::vector<Supply>& supplies, const std::string& cell,
                          const std::string& title, const std::vector<Scenario>& scenarios) {
    if (scenarios.empty()) throw Error("", 0, "no scenarios for " + title);
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("", 0, "$PDK_ROOT is not set");
    auto has = [&](const std::string& p) { return std::find(ports.begin(), ports.end(), p) != ports.end(); };
    const Scenario& first = scenarios.front();
    for (const Scenario& s : scenarios) {
        if (s.output != first.output || s.also_loaded != first.also_loaded) {
            throw Error("", 0, title + ": the scenarios of one deck load different outputs");
        }
        for (const std::string& pin : s.also_loaded) {
            if (!has(pin) || pin == s.output) throw Error(netlist, 0, "subckt " + cell + " has no other output " + pin);
        }
        if (!has(s.output)) throw Error(netlist, 0, "subckt " + cell + " has no port " + s.output);
        if (s.waves.size() != first.waves.size()) throw Error("", 0, title + ": the scenarios drive different pins");
        for (size_t w = 0; w < s.waves.size(); ++w) {
            if (s.waves[w].pin != first.waves[w].pin) throw Error("", 0, title + ": the scenarios drive different pins");
        }
    }
    const double vdd = corner.vdd;
    const double mid = vdd * settings.delay_threshold / 100.0;
    const double low = vdd * settings.slew_lower / 100.0;
    const double high = vdd * settings.slew_upper / 100.0;

    std::ostringstream deck;
    deck << "* " << title << "\n";
    deck << ".lib \"" << root << "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" " << model_section(corner) << "\n";
    deck << ".include \"" << netlist << "\"\n";
    deck << ".temp " << significant(corner.temp, 9) << "\n";
    for (const Supply& supply : supplies) {
        if (!has(supply.port)) throw Error(netlist, 0, "subckt " + cell + " has no port " + supply.port);
    }
    deck << supply_sources(corner, supplies);
    for (const Wave& w : first.waves) {
        if (!has(w.pin)) throw Error(netlist, 0, "subckt " + cell + " has no port " + w.pin);
        deck << "vpin_" << w.pin << " " << w.pin << " 0 pwl(" << pwl(w, vdd, settings.slew_lower, settings.slew_upper)
             << ")\n";
    }
    std::set<std::string> pulled;
    for (const Scenario& s : scenarios) {
        for (const Pull& p : s.pulls) {
            if (!has(p.pin)) throw Error(netlist, 0, "subckt " + cell + " has no port " + p.pin);
            pulled.insert(p.pin);
        }
    }
    for (const std::string& pin : pulled) {
        const auto [low_wave, high_wave] = pull_waves(first, pin);
        deck << "vpull0_" << pin << " pull0_" << pin << " 0 pwl(" << low_wave << ")\n";
        deck << "vpull1_" << pin << " pull1_" << pin << " 0 pwl(" << high_wave << ")\n";
        deck << "bpull_" << pin << " " << pin << " 0 i=v(pull0_" << pin << ")*v(" << pin << ")+v(pull1_" << pin << ")*(v(" << pin
             << ")-" << significant(vdd, 9) << ")\n";
    }
    deck << "xcell";
    for (const std::string& p : ports) deck << " " << p;
    deck << " " << cell << "\n";
    deck << "cload " << first.output << " 0 " << significant(first.load_pf * 1e-12, 9) << "\n";
    for (const std::string& pin : first.also_loaded) {
        deck << "cload_" << pin << " " << pin << " 0 " << significant(first.load_pf * 1e-12, 9) << "\n";
    }
    deck << ".control\nset num_threads=1\n";
    for (size_t k = 0; k < scenarios.size(); ++k) {
        const Scenario& s = scenarios[k];
        for (const Wave& w : s.waves) {
            deck << "alter @vpin_" << w.pin << "[pwl] = [ " << pwl(w, vdd, settings.slew_lower, settings.slew_upper) << " ]\n";
        }
        for (const std::string& pin : pulled) {
            const auto [low_wave, high_wave] = pull_waves(s, pin);
            deck << "alter @vpull0_" << pin << "[pwl] = [ " << low_wave << " ]\n";
            deck << "alter @vpull1_" << pin << "[pwl] = [ " << high_wave << " ]\n";
        }
        deck << "alter cload " << significant(s.load_pf * 1e-12, 9) << "\n";
        for (const std::string& pin : s.also_loaded) deck << "alter cload_" << pin << " " << significant(s.load_pf * 1e-12, 9) << "\n";
        double shortest = 1e9;
        for (const Wave& w : s.waves) {
            for (const Edge& e : w.edges) shortest = std::min(shortest, ramp_ns(e.slew_ns, settings.slew_lower, settings.slew_upper));
        }
        const double step = std::min(0.002, shortest / 20.0);
        deck << "tran " << seconds(step) << " " << seconds(s.stop_ns) << " 0 " << seconds(std::max(step, s.max_step_ns)) << "\n";
        std::vector<std::string> names;
        if (s.watch) {
            const std::string edge = s.watch_rising ? "rise" : "fall";
            const std::string td = " td=" + seconds(s.watch_from_ns);
            deck << "meas tran cross when v(" << s.output << ")=" << significant(mid, 9) << td << " " << edge << "=1\n";
            deck << "meas tran slew trig v(" << s.output << ") val=" << significant(s.watch_rising ? low : high, 9) << td
                 << " " << edge << "=1 targ v(" << s.output << ") val=" << significant(s.watch_rising ? high : low, 9) << td
                 << " " << edge << "=1\n";
            names = {"cross", "slew"};
        }
        deck << "meas tran final find v(" << s.output << ") at=" << seconds(s.stop_ns - 0.001) << "\n";
        names.push_back("final");
        for (size_t i = 0; i < s.integrals.size(); ++i) {
            const Integral& g = s.integrals[i];
            const std::string name = "integral" + std::to_string(i);
            deck << "meas tran " << name << " " << (g.average ? "avg" : "integ") << " i(" << g.source
                 << ") from=" << seconds(g.from_ns) << " to=" << seconds(g.to_ns) << "\n";
            names.push_back(name);
        }
        for (const std::string& name : names) deck << "echo \"aslew " << k << " " << name << " $&" << name << "\"\n";
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

std::vector<Observation> parse_scenarios(const std::string& log, const std::string& log_name,
                                         const std::vector<Scenario>& scenarios) {
    std::set<std::string> names = {"final"};
    size_t integrals = 0;
    for (const Scenario& s : scenarios) integrals = std::max(integrals, s.integrals.size());
    for (size_t i = 0; i < integrals; ++i) names.insert("integral" + std::to_string(i));
    const int count = static_cast<int>(scenarios.size());
    const auto values = read_values(log, log_name, names, count, {"cross", "slew"});
    std::vector<Observation> observations;
    for (int k = 0; k < count; ++k) {
        const Scenario& s = scenarios[k];
        if (s.integrals.size() != integrals) {
            throw Error(log_name, 0, "the scenarios of one deck need the same number of integrals");
        }
        Observation o;
        o.final_v = values.at({k, "final"});
        const auto cross = values.find({k, "cross"});
        const auto slew = values.find({k, "slew"});
        if (!s.watch && (cross != values.end() || slew != values.end())) {
            throw Error(log_name, 0, "scenario " + std::to_string(k) + " prints a crossing it does not watch");
        }
        if (cross != values.end()) {
            o.crossed = true;
            o.cross_ns = cross->second * 1e9;
        }
        if (slew != values.end()) {
            o.has_slew = true;
            o.slew_ns = slew->second * 1e9;
        }
        for (size_t i = 0; i < s.integrals.size(); ++i) o.integrals.push_back(values.at({k, "integral" + std::to_string(i)}));
        observations.push_back(o);
    }
    return observations;
}

}
