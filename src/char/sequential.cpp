#include "char/sequential.hpp"

#include "char/deck.hpp"
#include "char/runner.hpp"
#include "char/search.hpp"
#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <tuple>

namespace aslew::chr {

namespace {

// times of a flop's transients, ns
// The pulse that sets the starting state is 0.7 ns long, well above any flop's least pulse width, so
// that a slow corner's state is set before the probes begin.
constexpr double load_edge = 0.3;     // the clock edge that sets the starting state
constexpr double idle_edge = 1.0;
constexpr double clock_prepare = 1.5;
constexpr double data_prepare = 1.7;
constexpr double clear_prepare = 2.0;
constexpr double arc_edge = 3.0;
constexpr double probe_edge = 4.0;
constexpr double probe_settle = 1.5;
constexpr double capacitance_edge = 3.0;
// Nodes between two devices that are both off settle only through leakage, over microseconds, so
// the leakage is the mean over the last 10 us of 100 us, with large steps once the edges are past.
constexpr double leakage_from = 90000.0;
constexpr double leakage_stop = 100000.0;
constexpr double leakage_step = 2000.0;
// the largest time step: a search only needs the boundary within its resolution, and an arc's step
// follows its window, so that a slow edge into a large load does not take small steps throughout
constexpr double search_step = 0.02;
constexpr double quiet_step = 0.02;


// the waveforms of a flop's inputs, built edge by edge
class Waves {
public:
    Waves(const FlopPins& pins, bool data) : pins_(&pins) {
        levels_[pins.flop.next_state] = data;
        levels_[pins.flop.clock] = pins.idle;
        if (!pins.flop.clear.empty()) levels_[pins.flop.clear] = pins.inactive;
        for (const auto& [pin, level] : levels_) waves_[pin] = Wave{pin, level, {}};
    }

    // an edge where the level changes
    void set(const std::string& pin, bool level, double time_ns, double slew_ns) {
        if (levels_.at(pin) == level) return;
        waves_[pin].edges.push_back({time_ns, level, slew_ns});
        levels_[pin] = level;
    }

    // clocks the data in, so that the flop holds it
    void load(double slew_ns, bool back_to_idle) {
        set(pins_->flop.clock, !pins_->idle, load_edge, slew_ns);
        if (back_to_idle) set(pins_->flop.clock, pins_->idle, idle_edge, slew_ns);
    }

    std::vector<Wave> waves() const {
        std::vector<Wave> all;
        for (const auto& [pin, wave] : waves_) all.push_back(wave);
        return all;
    }

private:
    const FlopPins* pins_;
    std::map<std::string, bool> levels_;
    std::map<std::string, Wave> waves_;
};

bool is_pulse(Probe probe) {
    return probe == Probe::idle_pulse || probe == Probe::active_pulse || probe == Probe::clear_pulse;
}

// what a probe's flop should hold at the end
bool expected_state(const ProbeCase& c) {
    switch (c.probe) {
    case Probe::setup:
        return c.rise;
    case Probe::hold:
        return !c.rise;
    case Probe::removal:
    case Probe::clear_pulse:
        return false;
    default:
        return true;
    }
}

void settle_check(const Settings& s, const Corner& corner, double final_v, bool expected, const std::string& what) {
    const double tolerance = corner.vdd * s.settled_pct / 100.0;
    const double rail = expected ? corner.vdd : 0.0;
    if (std::fabs(final_v - rail) > tolerance) {
        throw Error("", 0, what + ": the output ends at " + significant(final_v, 6) + " V, not within " +
                               significant(s.settled_pct, 6) + " % of " + significant(rail, 6) + " V");
    }
}

Table empty_table(size_t rows, size_t columns) { return Table(rows, std::vector<double>(columns, 0.0)); }

std::string probe_name(const ProbeCase& c) {
    static const char* names[] = {"setup", "hold", "recovery", "removal", "idle_pulse", "active_pulse", "clear_pulse"};
    return std::string(names[static_cast<int>(c.probe)]) + (c.rise ? "_rise" : "_fall");
}

}

// the outputs that an arc's run loads as much as its own, since signoff's arcs check loads them alike
std::vector<std::string> other_outputs(const Cell& cell, const Output& output) {
    std::vector<std::string> others;
    for (const Output& o : cell.outputs) if (o.pin != output.pin) others.push_back(o.pin);
    return others;
}

size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw Error("", 0, "no delays to pick the slowest of");
    size_t worst = 0;
    for (size_t k = 1; k < delays.size(); ++k) if (delays[k] > delays[worst]) worst = k;
    return worst;
}

Scenario arc_scenario(const FlopPins& pins, const Settings& s, const Output& output, const std::vector<std::string>& others,
                      bool clear, bool state, double slew_ns, double load_pf, const Side& side) {
    const Flop& f = pins.flop;
    const bool inverted = output.function.liberty() == "IQN";
    const double reference = s.reference_slew_ns;
    Waves w(pins, clear ? true : !state);
    w.load(reference, true);
    if (clear) {
        w.set(f.clock, side.clock, clock_prepare, reference);
        w.set(f.next_state, side.data, data_prepare, reference);
        w.set(f.clear, !pins.inactive, arc_edge, slew_ns);
    } else {
        w.set(f.next_state, state, data_prepare, reference);
        w.set(f.clock, !pins.idle, arc_edge, slew_ns);
    }
    const double window = ramp_ns(s, slew_ns) + s.settle_ns + s.settle_ns_per_pf * load_pf;
    Scenario sc;
    sc.waves = w.waves();
    sc.output = output.pin;
    sc.load_pf = load_pf;
    for (const std::string& pin : others) sc.also_loaded.push_back(pin);
    sc.watch_from_ns = arc_edge - ramp_ns(s, slew_ns) / 2;
    sc.watch_rising = state != inverted;
    sc.stop_ns = arc_edge + window;
    sc.max_step_ns = std::clamp(window / 400, 0.005, 0.05);
    sc.integrals = {{"vvdd", sc.watch_from_ns, sc.stop_ns, false}};
    return sc;
}

FlopPins flop_pins(const Cell& cell) {
    FlopPins pins;
    pins.flop = cell.flop;
    pins.idle = cell.flop.falling;
    pins.inactive = cell.flop.clear_low;
    for (const Output& o : cell.outputs) {
        if (o.function.liberty() == "IQ") {
            pins.output = o.pin;
            pins.output_inverted = false;
            return pins;
        }
    }
    for (const Output& o : cell.outputs) {
        if (o.function.liberty() == "IQN") {
            pins.output = o.pin;
            pins.output_inverted = true;
            return pins;
        }
    }
    throw Error("", 0, "flop " + cell.name + " has no output IQ or IQN");
}

double probe_event_ns(const ProbeCase& c, double offset_ns) {
    return c.probe == Probe::idle_pulse ? probe_edge + offset_ns : probe_edge;
}

Scenario probe_scenario(const FlopPins& pins, const Settings& s, const ProbeCase& c, double offset_ns, double load_pf) {
    const std::string& data = pins.flop.next_state;
    const std::string& clock = pins.flop.clock;
    const std::string& clear = pins.flop.clear;
    const bool active = !pins.idle;
    const double reference = s.reference_slew_ns;
    const double cs = c.constrained_ns, rs = c.related_ns;
    const bool clears = c.probe == Probe::recovery || c.probe == Probe::removal || c.probe == Probe::clear_pulse;
    if (clears && clear.empty()) throw Error("", 0, "a " + probe_name(c) + " probe needs a clear pin");

    Waves w(pins, false);
    double watch_slew = rs;
    switch (c.probe) {
    case Probe::setup:
        w = Waves(pins, !c.rise);
        w.load(reference, true);
        w.set(data, c.rise, probe_edge - offset_ns, cs);
        w.set(clock, active, probe_edge, rs);
        break;
    case Probe::hold:
        w = Waves(pins, c.rise);
        w.load(reference, true);
        w.set(data, !c.rise, data_prepare, reference);
        w.set(clock, active, probe_edge, rs);
        w.set(data, c.rise, probe_edge + offset_ns, cs);
        break;
    case Probe::recovery:
    case Probe::removal:
        w.load(reference, true);
        w.set(data, true, data_prepare, reference);
        w.set(clear, !pins.inactive, clear_prepare, reference);
        w.set(clear, pins.inactive, probe_edge + (c.probe == Probe::recovery ? -offset_ns : offset_ns), cs);
        w.set(clock, active, probe_edge, rs);
        break;
    case Probe::idle_pulse:
        w.load(reference, false);
        w.set(data, true, data_prepare, reference);
        w.set(clock, pins.idle, probe_edge, cs);
        w.set(clock, active, probe_edge + offset_ns, cs);
        watch_slew = cs;
        break;
    case Probe::active_pulse:
        w.load(reference, true);
        w.set(data, true, data_prepare, reference);
        w.set(clock, active, probe_edge, cs);
        w.set(clock, pins.idle, probe_edge + offset_ns, cs);
        watch_slew = cs;
        break;
    case Probe::clear_pulse:
        w = Waves(pins, true);
        w.load(reference, true);
        w.set(clear, !pins.inactive, probe_edge, cs);
        w.set(clear, pins.inactive, probe_edge + offset_ns, cs);
        watch_slew = cs;
        break;
    }
    Scenario scenario;
    scenario.waves = w.waves();
    scenario.output = pins.output;
    scenario.load_pf = load_pf;
    scenario.watch = true;
    scenario.watch_from_ns = probe_event_ns(c, offset_ns) - ramp_ns(s, watch_slew) / 2;
    // a removal watches for the capture that it must prevent
    const bool moves_to = c.probe == Probe::removal ? true : expected_state(c);
    scenario.watch_rising = moves_to != pins.output_inverted;
    scenario.stop_ns = probe_edge + std::max(offset_ns, 0.0) + ramp_ns(s, std::max(cs, rs)) + probe_settle;
    scenario.max_step_ns = search_step;
    return scenario;
}

bool probe_passes(const FlopPins& pins, const Settings& s, const Corner& corner, const ProbeCase& c, double offset_ns,
                  const Observation& o, double reference_delay_ns, double& delay_ns, bool reference_run) {
    const bool expected = expected_state(c) != pins.output_inverted;
    const double tolerance = corner.vdd * s.settled_pct / 100.0;
    const double rail = expected ? corner.vdd : 0.0;
    const double other = expected ? 0.0 : corner.vdd;
    bool right = false;
    if (std::fabs(o.final_v - rail) <= tolerance) {
        right = true;
    } else if (std::fabs(o.final_v - other) > tolerance) {
        // The bisection closes in on the point where the flop is balanced, and there it may still be
        // resolving at the end of the window. That probe fails. The run at the window's top must settle.
        if (reference_run) {
            throw Error("", 0, probe_name(c) + " at " + significant(offset_ns, 6) + " ns: the output ends at " +
                                   significant(o.final_v, 6) + " V, between its rails");
        }
        delay_ns = 0;
        return false;
    }
    delay_ns = o.crossed ? o.cross_ns - probe_event_ns(c, offset_ns) : 0.0;
    if (c.probe == Probe::removal) return right && !o.crossed;
    return right && o.crossed && delay_ns <= reference_delay_ns * (1.0 + s.constraints.push_out_pct / 100.0);
}

EdgeKind edge_kind(const FlopPins& pins, const std::string& pin, bool rising, const std::map<std::string, bool>& others,
                   bool stored) {
    const Flop& f = pins.flop;
    auto level = [&](const std::string& p, bool after) {
        if (p == pin) return after ? rising : !rising;
        const auto found = others.find(p);
        if (found == others.end()) throw Error("", 0, "no level for pin " + p + " beside an edge of " + pin);
        return found->second;
    };
    auto clearing = [&](bool after) { return !f.clear.empty() && level(f.clear, after) != pins.inactive; };
    if (clearing(false) && stored) return EdgeKind::impossible;
    if (clearing(true)) return stored ? EdgeKind::switching : EdgeKind::quiet;
    if (pin == f.clock && rising != pins.idle) return level(f.next_state, true) != stored ? EdgeKind::switching : EdgeKind::quiet;
    return EdgeKind::quiet;
}

Scenario quiet_scenario(const FlopPins& pins, const Settings& s, const std::vector<std::string>& outputs, const std::string& pin,
                        bool rising, const std::map<std::string, bool>& others, bool stored, double slew_ns) {
    if (edge_kind(pins, pin, rising, others, stored) != EdgeKind::quiet) {
        throw Error("", 0, "an edge of " + pin + " that moves the flop or can't happen has no quiet scenario");
    }
    const Flop& f = pins.flop;
    const double reference = s.reference_slew_ns;
    std::map<std::string, bool> levels = others;
    levels[pin] = !rising;
    Waves w(pins, stored);
    w.load(reference, true);
    w.set(f.clock, levels.at(f.clock), clock_prepare, reference);
    w.set(f.next_state, levels.at(f.next_state), data_prepare, reference);
    if (!f.clear.empty()) w.set(f.clear, levels.at(f.clear), clear_prepare, reference);
    w.set(pin, rising, arc_edge, slew_ns);
    Scenario sc;
    sc.waves = w.waves();
    sc.output = outputs.front();
    sc.also_loaded.assign(outputs.begin() + 1, outputs.end());
    sc.load_pf = s.reference_load_pf;
    // the output must not leave the level it holds
    sc.watch = true;
    sc.watch_rising = stored == pins.output_inverted;
    sc.watch_from_ns = arc_edge - ramp_ns(s, slew_ns) / 2;
    sc.stop_ns = sc.watch_from_ns + ramp_ns(s, slew_ns) + s.settle_ns;
    sc.max_step_ns = quiet_step;
    sc.integrals = {{"vvdd", sc.watch_from_ns, sc.stop_ns, false}};
    return sc;
}

namespace {

using Levels = std::map<std::string, bool>;

// what every step of one flop's characterisation shares
struct FlopRun {
    const Settings& settings;
    const Corner& corner;
    const Cell& cell;
    const std::string& netlist;
    const std::vector<std::string>& ports;
    const std::string& runs;
    int jobs;
    FlopPins pins;
    std::vector<std::string> inputs;  // data, clock and clear
    bool has_clear = false;

    std::vector<Job> work;

    size_t deck(const std::string& folder, const std::string& title, const std::vector<Scenario>& scenarios) {
        work.push_back({runs + "/" + folder, scenario_deck(settings, corner, netlist, ports, cell.supplies, cell.name, title, scenarios)});
        return work.size() - 1;
    }
};

// clock and clear arcs: one deck per output, input transition and edge, stepping through the loads
struct ArcDeck {
    size_t job;
    size_t output;  // into cell.outputs
    bool clear;
    size_t slew;
    bool rises;     // the output's edge
    std::vector<double> windows_ns;
    std::vector<Scenario> scenarios;
};

struct CapacitancePlan {
    std::map<std::string, size_t> job;
    std::map<std::string, std::vector<Scenario>> scenarios;
};

// an input state with the stored bit
struct State {
    Levels levels;
    bool stored;
};

struct LeakagePlan {
    std::vector<State> states;
    std::vector<Scenario> scenarios;
    size_t job = 0;
};

// input edges that move no output, from every state
struct QuietDeck {
    std::string pin;
    bool rising;
    Levels others;
    bool stored;
    size_t job;
    std::vector<Scenario> scenarios;
};

// the energy of each quiet edge over the input transitions: pin, rising, others, stored
using QuietEnergy = std::map<std::tuple<std::string, bool, Levels, bool>, std::vector<double>>;

// one constraint's search
struct Running {
    ProbeCase c;
    Search search;
    size_t row, column;
    double reference_delay = 0;
    bool first = true;
};

// a clear acts fastest with some levels of the clock and data, so its tables take the slowest
std::vector<Side> slowest_clear_sides(const FlopRun& run) {
    const Settings& s = run.settings;
    const Cell& cell = run.cell;
    const Flop& f = cell.flop;
    std::vector<Side> clear_sides(cell.outputs.size(), Side{run.pins.idle, true});
    if (!run.has_clear) return clear_sides;
    std::vector<Job> probes;
    std::vector<std::vector<Scenario>> probe_scenarios;
    const std::vector<Side> sides = {{false, false}, {false, true}, {true, false}, {true, true}};
    for (const Output& output : cell.outputs) {
        std::vector<Scenario> scenarios;
        for (const Side& side : sides) {
            scenarios.push_back(
                arc_scenario(run.pins, s, output, other_outputs(cell, output), true, false, s.reference_slew_ns, s.reference_load_pf, side));
        }
        probes.push_back({run.runs + "/arcs/" + output.pin + "_from_" + f.clear + "_sides",
                          scenario_deck(s, run.corner, run.netlist, run.ports, cell.supplies, cell.name,
                                        "aslew char: " + cell.name + " " + output.pin + " from " + f.clear + " in each side state",
                                        scenarios)});
        probe_scenarios.push_back(scenarios);
    }
    const std::vector<Outcome> results = run_all(probes, run.jobs);
    for (size_t o = 0; o < cell.outputs.size(); ++o) {
        const auto observed = parse_scenarios(results[o].log, results[o].log_path, probe_scenarios[o]);
        std::vector<double> delays;
        for (const Observation& ob : observed) {
            if (!ob.crossed) throw Error(results[o].log_path, 0, "the clear does not switch " + cell.outputs[o].pin);
            delays.push_back(ob.cross_ns - arc_edge);
        }
        clear_sides[o] = sides[slowest(delays)];
    }
    return clear_sides;
}

std::vector<ArcDeck> plan_arcs(FlopRun& run, const std::vector<Side>& clear_sides) {
    const Settings& s = run.settings;
    const Cell& cell = run.cell;
    const Flop& f = cell.flop;
    std::vector<ArcDeck> arc_decks;
    for (size_t o = 0; o < cell.outputs.size(); ++o) {
        const Output& output = cell.outputs[o];
        const bool inverted = output.function.liberty() == "IQN";
        for (size_t i = 0; i < s.slews_ns.size(); ++i) {
            const double slew = s.slews_ns[i];
            for (int event = 0; event < (run.has_clear ? 3 : 2); ++event) {
                const bool clear = event == 2;
                const bool state = clear ? false : event == 0;  // what the flop holds after the edge
                std::vector<Scenario> scenarios;
                std::vector<double> windows;
                for (size_t j = 0; j < s.loads_pf.size(); ++j) {
                    scenarios.push_back(arc_scenario(run.pins, s, output, other_outputs(cell, output), clear, state, slew, s.loads_pf[j],
                                                     clear_sides[o]));
                    windows.push_back(scenarios.back().stop_ns - scenarios.back().watch_from_ns);
                }
                const std::string name = output.pin + (clear ? "_from_" + f.clear : "_from_" + f.clock) +
                                         (state != inverted ? "_rise" : "_fall") + "_slew" + std::to_string(i);
                const size_t job = run.deck("arcs/" + name, "aslew char: " + cell.name + " " + name + ", " + run.corner.name, scenarios);
                arc_decks.push_back({job, o, clear, i, state != inverted, windows, scenarios});
            }
        }
    }
    return arc_decks;
}

// pin capacitance in every state of the other inputs
CapacitancePlan plan_capacitance(FlopRun& run) {
    const Settings& s = run.settings;
    const Flop& f = run.cell.flop;
    const double reference = s.reference_slew_ns;
    CapacitancePlan plan;
    const double edge_half = ramp_ns(s, reference) / 2;
    for (const std::string& pin : run.inputs) {
        std::vector<Scenario> scenarios;
        for (Levels levels : level_states(run.inputs, pin)) {
            Waves w(run.pins, false);
            w.load(reference, true);
            levels[pin] = false;
            w.set(f.clock, levels.at(f.clock), clock_prepare, reference);
            w.set(f.next_state, levels.at(f.next_state), data_prepare, reference);
            if (run.has_clear) w.set(f.clear, levels.at(f.clear), clear_prepare, reference);
            w.set(pin, true, capacitance_edge, reference);
            w.set(pin, false, capacitance_edge + 1.0, reference);
            Scenario sc;
            sc.waves = w.waves();
            sc.output = run.pins.output;
            sc.load_pf = s.reference_load_pf;
            sc.watch = false;
            sc.stop_ns = capacitance_edge + 2.0;
            sc.max_step_ns = quiet_step;
            sc.integrals = {{"vpin_" + pin, capacitance_edge - edge_half, capacitance_edge + 1.0 - edge_half, false},
                            {"vpin_" + pin, capacitance_edge + 1.0 - edge_half, sc.stop_ns, false}};
            scenarios.push_back(sc);
        }
        plan.scenarios[pin] = scenarios;
        plan.job[pin] = run.deck("capacitance/" + pin, "aslew char: " + run.cell.name + " capacitance of " + pin, scenarios);
    }
    return plan;
}

// leakage: every input state, and each stored state the clear allows
LeakagePlan plan_leakage(FlopRun& run) {
    const Settings& s = run.settings;
    const Flop& f = run.cell.flop;
    const double reference = s.reference_slew_ns;
    LeakagePlan plan;
    for (const Levels& levels : level_states(run.inputs)) {
        State st;
        st.levels = levels;
        const bool clearing = run.has_clear && st.levels.at(f.clear) != run.pins.inactive;
        for (const bool stored : {false, true}) {
            if (clearing && stored) continue;
            st.stored = stored;
            plan.states.push_back(st);
        }
    }
    for (const State& st : plan.states) {
        Waves w(run.pins, st.stored);
        w.load(reference, true);
        w.set(f.clock, st.levels.at(f.clock), clock_prepare, reference);
        w.set(f.next_state, st.levels.at(f.next_state), data_prepare, reference);
        if (run.has_clear) w.set(f.clear, st.levels.at(f.clear), clear_prepare, reference);
        Scenario sc;
        sc.waves = w.waves();
        sc.output = run.pins.output;
        sc.load_pf = s.reference_load_pf;
        sc.watch = false;
        sc.stop_ns = leakage_stop;
        sc.max_step_ns = leakage_step;
        sc.integrals = {{"vvdd", leakage_from, leakage_stop, true}};
        plan.scenarios.push_back(sc);
    }
    plan.job = run.deck("leakage", "aslew char: leakage of " + run.cell.name, plan.scenarios);
    return plan;
}

std::vector<QuietDeck> plan_quiet_edges(FlopRun& run) {
    const Settings& s = run.settings;
    std::vector<QuietDeck> quiet_decks;
    std::vector<std::string> output_pins;
    for (const Output& o : run.cell.outputs) output_pins.push_back(o.pin);
    for (const std::string& pin : run.inputs) {
        for (const Levels& levels : level_states(run.inputs, pin)) {
            for (const bool stored : {false, true}) {
                for (const bool rising : {true, false}) {
                    if (edge_kind(run.pins, pin, rising, levels, stored) != EdgeKind::quiet) continue;
                    QuietDeck d{pin, rising, levels, stored, 0, {}};
                    for (const double slew : s.slews_ns) {
                        d.scenarios.push_back(quiet_scenario(run.pins, s, output_pins, pin, rising, levels, stored, slew));
                    }
                    std::string name = pin + (rising ? "_rise" : "_fall");
                    for (const auto& [p, level] : levels) name += "_" + p + (level ? "1" : "0");
                    name += std::string("_stored") + (stored ? "1" : "0");
                    d.job = run.deck("quiet/" + name, "aslew char: " + run.cell.name + " " + name + ", " + run.corner.name, d.scenarios);
                    quiet_decks.push_back(std::move(d));
                }
            }
        }
    }
    return quiet_decks;
}

// each state's leakage into the model; gives their mean, pW
double read_leakage(const FlopRun& run, const LeakagePlan& plan, const std::vector<Outcome>& outcomes, CellModel& model) {
    const std::vector<Observation> leaks = parse_scenarios(outcomes[plan.job].log, outcomes[plan.job].log_path, plan.scenarios);
    std::vector<double> powers;
    for (size_t k = 0; k < plan.states.size(); ++k) {
        std::string when;
        for (const std::string& pin : run.inputs) {
            when += (when.empty() ? "" : "&") + std::string(plan.states[k].levels.at(pin) ? "" : "!") + pin;
        }
        when += "&" + std::string(plan.states[k].stored != run.pins.output_inverted ? "" : "!") + run.pins.output;
        const double power = -run.corner.vdd * leaks[k].integrals[0] * 1e12;
        model.leakage.push_back({when, power});
        powers.push_back(power);
    }
    return mean(powers);
}

// quiet edges' energy over the input transitions, less leakage
QuietEnergy read_quiet_edges(const FlopRun& run, const std::vector<QuietDeck>& quiet_decks, const std::vector<Outcome>& outcomes,
                             double leakage_pw) {
    QuietEnergy quiet;
    for (const QuietDeck& d : quiet_decks) {
        const Outcome& out = outcomes[d.job];
        const auto observed = parse_scenarios(out.log, out.log_path, d.scenarios);
        std::vector<double> energies;
        for (size_t i = 0; i < observed.size(); ++i) {
            if (observed[i].crossed) {
                throw Error(out.log_path, 0, "point " + std::to_string(i) + ": an edge of " + d.pin + " that should not move " +
                                                 run.pins.output + " moved it");
            }
            settle_check(run.settings, run.corner, observed[i].final_v, d.stored != run.pins.output_inverted,
                         out.log_path + ": point " + std::to_string(i));
            const double window = d.scenarios[i].stop_ns - d.scenarios[i].watch_from_ns;
            energies.push_back(-run.corner.vdd * observed[i].integrals[0] * 1e12 - leakage_pw * window * 1e-9);
        }
        quiet[{d.pin, d.rising, d.others, d.stored}] = energies;
    }
    return quiet;
}

// An edge that moves the flop or can't start from this state takes the energy that it draws from
// the state with the other stored level, where it moves nothing.
std::vector<double> quiet_energy(const QuietEnergy& quiet, const std::string& pin, bool rising, const Levels& others, bool stored) {
    for (const bool level : {stored, !stored}) {
        const auto found = quiet.find({pin, rising, others, level});
        if (found != quiet.end()) return found->second;
    }
    throw Error("", 0, "no quiet edge of " + pin + " in either stored state");
}

void fill_input_power(const FlopRun& run, const QuietEnergy& quiet, CellModel& model) {
    const Flop& f = run.cell.flop;
    for (PinModel& pin : model.pins) {
        if (!pin.input) continue;
        for (const Levels& levels : level_states(run.inputs, pin.name)) {
            for (const bool stored : {false, true}) {
                const bool clearing = run.has_clear && pin.name != f.clear && levels.at(f.clear) != run.pins.inactive;
                if (clearing && stored) continue;
                InputPower power;
                for (const std::string& p : run.inputs) {
                    if (p == pin.name) continue;
                    power.when += (power.when.empty() ? "" : "&") + std::string(levels.at(p) ? "" : "!") + p;
                }
                power.when += "&" + std::string(stored != run.pins.output_inverted ? "" : "!") + run.pins.output;
                power.rise = quiet_energy(quiet, pin.name, true, levels, stored);
                power.fall = quiet_energy(quiet, pin.name, false, levels, stored);
                pin.power.push_back(power);
            }
        }
    }
}

// capacitance: the greatest over the other inputs' states
void read_capacitance(const FlopRun& run, const CapacitancePlan& plan, const std::vector<Outcome>& outcomes, CellModel& model) {
    const double vdd = run.corner.vdd;
    for (PinModel& pin : model.pins) {
        if (!pin.input) continue;
        const size_t job = plan.job.at(pin.name);
        const auto observed = parse_scenarios(outcomes[job].log, outcomes[job].log_path, plan.scenarios.at(pin.name));
        std::vector<Point> points;
        for (const Observation& o : observed) {
            Point p;
            p.input_rise_pf = -o.integrals[0] / vdd * 1e12;
            p.input_fall_pf = o.integrals[1] / vdd * 1e12;
            if (!(p.input_rise_pf > 0) || !(p.input_fall_pf > 0)) {
                throw Error(outcomes[job].log_path, 0, "the charge into " + pin.name + " has the wrong sign");
            }
            points.push_back(p);
        }
        const Point worst = worst_of(points);
        pin.rise_capacitance = worst.input_rise_pf;
        pin.fall_capacitance = worst.input_fall_pf;
    }
}

// the clock and clear arcs of each output, with their senses and the edges that they have
std::map<std::pair<size_t, bool>, size_t> add_arcs(const FlopRun& run, CellModel& model) {
    const Cell& cell = run.cell;
    const Flop& f = cell.flop;
    const size_t slews = run.settings.slews_ns.size(), loads = run.settings.loads_pf.size();
    std::map<std::pair<size_t, bool>, size_t> arc_index;  // output, clear
    for (size_t o = 0; o < cell.outputs.size(); ++o) {
        const bool inverted = cell.outputs[o].function.liberty() == "IQN";
        for (const bool clear : {false, true}) {
            if (clear && !run.has_clear) continue;
            ArcTables a;
            a.input = clear ? f.clear : f.clock;
            a.output = cell.outputs[o].pin;
            if (clear) {
                a.type = inverted ? "preset" : "clear";
                a.sense = (inverted == f.clear_low) ? "negative_unate" : "positive_unate";
            } else {
                a.type = f.falling ? "falling_edge" : "rising_edge";
                a.sense = "non_unate";
            }
            const bool rises = !clear || inverted;
            const bool falls = !clear || !inverted;
            if (rises) a.cell_rise = a.rise_transition = a.rise_power = empty_table(slews, loads);
            if (falls) a.cell_fall = a.fall_transition = a.fall_power = empty_table(slews, loads);
            arc_index[{o, clear}] = model.arcs.size();
            model.arcs.push_back(a);
        }
    }
    return arc_index;
}

void read_arcs(const FlopRun& run, const std::vector<ArcDeck>& arc_decks, const std::vector<Side>& clear_sides, const QuietEnergy& quiet,
               double leakage_pw, const std::vector<Outcome>& outcomes, CellModel& model) {
    const Settings& s = run.settings;
    const Cell& cell = run.cell;
    const Flop& f = cell.flop;
    const double vdd = run.corner.vdd;
    const std::map<std::pair<size_t, bool>, size_t> arc_index = add_arcs(run, model);
    for (const ArcDeck& d : arc_decks) {
        // the flop's state after the edge, from the watched output's edge
        const bool state = d.rises != (cell.outputs[d.output].function.liberty() == "IQN");
        int rising_outputs = 0;
        for (const Output& output : cell.outputs) rising_outputs += (output.function.liberty() == "IQN") != state;
        const Outcome& out = outcomes[d.job];
        const auto observed = parse_scenarios(out.log, out.log_path, d.scenarios);
        ArcTables& a = model.arcs[arc_index.at({d.output, d.clear})];
        Levels levels;
        std::vector<double> base;
        if (d.clear) {
            levels = {{f.clock, clear_sides[d.output].clock}, {f.next_state, clear_sides[d.output].data}};
            base = quiet_energy(quiet, f.clear, !run.pins.inactive, levels, false);
        } else {
            levels = {{f.next_state, state}};
            if (run.has_clear) levels[f.clear] = run.pins.inactive;
            base = quiet_energy(quiet, f.clock, !run.pins.idle, levels, state);
        }
        for (size_t j = 0; j < s.loads_pf.size(); ++j) {
            const Observation& o = observed[j];
            const std::string what = out.log_path + ": point " + std::to_string(j);
            if (!o.crossed || !o.has_slew) throw Error(out.log_path, 0, "point " + std::to_string(j) + ": the output did not switch");
            settle_check(s, run.corner, o.final_v, d.rises, what);
            const double load = s.loads_pf[j] * 1e-12;
            // every output carries the load, and each that ends high was charged from VDD
            // The input pin holds what the same edge draws when it moves nothing, and the outputs,
            // loaded alike in every run, share the rest.
            const double energy = ((-vdd * o.integrals[0] - rising_outputs * load * vdd * vdd) * 1e12 -
                                   leakage_pw * d.windows_ns[j] * 1e-9 - base[d.slew]) /
                                  static_cast<double>(cell.outputs.size());
            (d.rises ? a.cell_rise : a.cell_fall)[d.slew][j] = o.cross_ns - arc_edge;
            (d.rises ? a.rise_transition : a.fall_transition)[d.slew][j] = o.slew_ns;
            (d.rises ? a.rise_power : a.fall_power)[d.slew][j] = energy;
        }
    }
}

std::vector<Running> constraint_searches(const FlopRun& run) {
    const Constraints& limits = run.settings.constraints;
    const auto& cslews = limits.slews_ns;
    std::vector<Running> searches;
    auto add = [&](Probe probe, bool rise, size_t i, size_t j) {
        // a pulse's width can't be negative, and the shortest one tried is one step
        const bool pulse = is_pulse(probe);
        const double lowest = pulse ? limits.resolution_ns : limits.lowest_ns;
        searches.push_back({{probe, rise, cslews[i], cslews[pulse ? i : j]},
                            Search(lowest, limits.highest_ns, limits.resolution_ns), i, pulse ? 0 : j});
    };
    for (size_t i = 0; i < cslews.size(); ++i) {
        for (size_t j = 0; j < cslews.size(); ++j) {
            for (const bool rise : {true, false}) {
                add(Probe::setup, rise, i, j);
                add(Probe::hold, rise, i, j);
            }
            if (run.has_clear) {
                add(Probe::recovery, run.cell.flop.clear_low, i, j);
                add(Probe::removal, run.cell.flop.clear_low, i, j);
            }
        }
        add(Probe::idle_pulse, true, i, 0);
        add(Probe::active_pulse, true, i, 0);
        if (run.has_clear) add(Probe::clear_pulse, true, i, 0);
    }
    return searches;
}

// every search steps together, in one deck per kind of constraint and round
void search_constraints(const FlopRun& run, std::vector<Running>& searches) {
    const Settings& s = run.settings;
    for (int round = 0; ; ++round) {
        std::map<std::string, std::vector<size_t>> groups;  // probe name to searches
        for (size_t k = 0; k < searches.size(); ++k) {
            if (!searches[k].search.done()) groups[probe_name(searches[k].c)].push_back(k);
        }
        if (groups.empty()) break;
        std::vector<Job> batch;
        std::vector<std::vector<Scenario>> batch_scenarios;
        std::vector<std::vector<size_t>> members;
        for (const auto& [name, list] : groups) {
            std::vector<Scenario> scenarios;
            for (size_t k : list) {
                scenarios.push_back(probe_scenario(run.pins, s, searches[k].c, searches[k].search.next(), s.reference_load_pf));
            }
            const std::string folder = run.runs + "/search/round" + std::to_string(round) + "_" + name;
            batch.push_back({folder, scenario_deck(s, run.corner, run.netlist, run.ports, run.cell.supplies, run.cell.name,
                                                   "aslew char: " + run.cell.name + " " + name + ", round " + std::to_string(round),
                                                   scenarios)});
            batch_scenarios.push_back(scenarios);
            members.push_back(list);
        }
        const std::vector<Outcome> results = run_all(batch, run.jobs);
        for (size_t b = 0; b < batch.size(); ++b) {
            const auto observed = parse_scenarios(results[b].log, results[b].log_path, batch_scenarios[b]);
            for (size_t m = 0; m < members[b].size(); ++m) {
                Running& r = searches[members[b][m]];
                const double offset = r.search.next();
                const std::string what = results[b].log_path + ": " + probe_name(r.c) + " at transitions " +
                                         significant(r.c.constrained_ns, 6) + " and " + significant(r.c.related_ns, 6) + " ns";
                try {
                    double delay = 0;
                    const double reference_delay = r.first ? INFINITY : r.reference_delay;
                    const bool passed = probe_passes(run.pins, s, run.corner, r.c, offset, observed[m], reference_delay, delay, r.first);
                    if (r.first) r.reference_delay = delay;
                    r.first = false;
                    r.search.report(passed);
                } catch (const Error& e) {
                    throw Error(what, 0, e.what());
                }
            }
        }
    }
}

void add_constraint_tables(const FlopRun& run, const std::vector<Running>& searches, CellModel& model) {
    const Flop& f = run.cell.flop;
    const size_t n = run.settings.constraints.slews_ns.size();
    auto table_of = [&](Probe probe, bool rise) {
        Table t = empty_table(n, n);
        bool any = false;
        for (const Running& r : searches) {
            if (r.c.probe != probe || r.c.rise != rise) continue;
            any = true;
            const double value = r.search.result();
            if (is_pulse(r.c.probe)) {
                for (size_t j = 0; j < n; ++j) t[r.row][j] = value;
            } else {
                t[r.row][r.column] = value;
            }
        }
        if (!any) throw Error("", 0, "no " + probe_name({probe, rise, 0, 0}) + " search");
        return t;
    };
    const std::string suffix = f.falling ? "_falling" : "_rising";
    model.constraints.push_back({f.next_state, f.clock, "setup" + suffix, table_of(Probe::setup, true), table_of(Probe::setup, false)});
    model.constraints.push_back({f.next_state, f.clock, "hold" + suffix, table_of(Probe::hold, true), table_of(Probe::hold, false)});
    // a falling-edge flop's idle pulse is its clock's high pulse
    const Table idle = table_of(Probe::idle_pulse, true), busy = table_of(Probe::active_pulse, true);
    model.constraints.push_back({f.clock, f.clock, "min_pulse_width", run.pins.idle ? idle : busy, run.pins.idle ? busy : idle});
    if (run.has_clear) {
        const Table recovery = table_of(Probe::recovery, f.clear_low), removal = table_of(Probe::removal, f.clear_low);
        model.constraints.push_back({f.clear, f.clock, "recovery" + suffix, f.clear_low ? recovery : Table{}, f.clear_low ? Table{} : recovery});
        model.constraints.push_back({f.clear, f.clock, "removal" + suffix, f.clear_low ? removal : Table{}, f.clear_low ? Table{} : removal});
        const Table pulse = table_of(Probe::clear_pulse, true);
        model.constraints.push_back({f.clear, f.clear, "min_pulse_width", f.clear_low ? Table{} : pulse, f.clear_low ? pulse : Table{}});
    }
}

}

void characterise_flop(const Settings& s, const Corner& corner, const Cell& cell, const std::string& netlist,
                       const std::vector<std::string>& ports, const std::string& runs, int jobs, CellModel& model) {
    FlopRun run{s, corner, cell, netlist, ports, runs, jobs, flop_pins(cell), {}, !cell.flop.clear.empty(), {}};
    run.inputs = {cell.flop.next_state, cell.flop.clock};
    if (run.has_clear) run.inputs.push_back(cell.flop.clear);

    const std::vector<Side> clear_sides = slowest_clear_sides(run);
    const std::vector<ArcDeck> arc_decks = plan_arcs(run, clear_sides);
    const CapacitancePlan capacitance = plan_capacitance(run);
    const LeakagePlan leakage = plan_leakage(run);
    const std::vector<QuietDeck> quiet_decks = plan_quiet_edges(run);

    std::cerr << "aslew char: " << cell.name << ": " << run.work.size() << " ngspice runs for arcs, quiet edges, capacitance and leakage\n";
    const std::vector<Outcome> outcomes = run_all(run.work, jobs);

    const double leakage_pw = read_leakage(run, leakage, outcomes, model);
    const QuietEnergy quiet = read_quiet_edges(run, quiet_decks, outcomes, leakage_pw);
    fill_input_power(run, quiet, model);
    read_capacitance(run, capacitance, outcomes, model);
    read_arcs(run, arc_decks, clear_sides, quiet, leakage_pw, outcomes, model);

    std::vector<Running> searches = constraint_searches(run);
    std::cerr << "aslew char: " << cell.name << ": " << searches.size() << " constraint searches\n";
    search_constraints(run, searches);
    add_constraint_tables(run, searches, model);
}

}
