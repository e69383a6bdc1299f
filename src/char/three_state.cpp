#include "char/three_state.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace aslew::chr {

namespace {

using Levels = std::map<std::string, bool>;

// times of the enable decks, ns: the pull that sets the output's starting level lets go, and a
// little later the enable's edge begins
constexpr double pull_release = 0.5;
constexpr double enable_gap = 0.1;
// the disable delay: the output is held this share of the supply inside the rail it is driven to,
// and the delay ends where the holding source's current falls to this share of its value
constexpr double hold_inside = 0.1;
constexpr double current_share = 0.1;
constexpr double disable_edge_start = 0.5;
constexpr double disable_settle = 1.0;
// the current falls from nine tenths to a tenth in about 20 ps in the quickest case, and the
// crossings are read off a straight line between steps, so the largest step gives that fall ten points
constexpr double disable_step = 0.002;
// the output's capacitance: its source rises here and falls one window later
constexpr double capacitance_edge = 1.0;
constexpr double capacitance_window = 1.0;

double largest_step(const Settings& s, double window_ns) {
    return s.window_steps > 0 ? std::max(0.005, window_ns / s.window_steps) : std::clamp(window_ns / 400, 0.002, 0.02);
}

Table empty_table(const Settings& s) { return Table(s.slews_ns.size(), std::vector<double>(s.loads_pf.size(), 0.0)); }

const Output& three_state_output(const Cell& cell) {
    for (const Output& o : cell.outputs) {
        if (!o.enable.empty()) return o;
    }
    throw Error("", 0, "cell " + cell.name + " has no three-state output");
}

std::vector<std::string> data_inputs(const Cell& cell, const Output& output) {
    std::vector<std::string> data;
    for (const std::string& pin : cell.inputs) {
        if (pin != output.enable) data.push_back(pin);
    }
    return data;
}

Levels with(Levels state, const std::string& pin, bool level) {
    state[pin] = level;
    return state;
}

// an enable edge that drives the output from the other rail, or from its own, or a disable edge
Scenario enable_scenario(const Settings& s, const Cell& cell, const Output& output, const EnableCase& c, double slew_ns,
                         const std::string& supply) {
    const double r = ramp_ns(s, slew_ns);
    const double load = s.loads_pf[c.load];
    const bool level = output.function.evaluate(c.state);
    const bool turning_on = c.edge != EnableEdge::disable;
    const bool on = output.enable_high;
    const double edge = pull_release + enable_gap + r / 2;
    const double window = r + s.settle_ns + s.settle_ns_per_pf * load;
    Scenario sc;
    for (const std::string& pin : cell.inputs) {
        if (pin == output.enable) {
            sc.waves.push_back(Wave{pin, turning_on ? !on : on, {{edge, turning_on ? on : !on, slew_ns}}});
        } else {
            sc.waves.push_back(Wave{pin, c.state.at(pin), {}});
        }
    }
    sc.output = output.pin;
    sc.load_pf = load;
    sc.watch = c.edge == EnableEdge::enable;
    sc.watch_from_ns = edge - r / 2;
    sc.watch_rising = level;
    sc.stop_ns = sc.watch_from_ns + window;
    sc.max_step_ns = largest_step(s, window);
    sc.integrals = {{supply, sc.watch_from_ns, sc.stop_ns, false}, {"vpin_" + output.enable, sc.watch_from_ns, sc.stop_ns, false}};
    if (c.edge == EnableEdge::enable) sc.pulls = {{output.pin, !level, pull_release}};
    if (c.edge == EnableEdge::quiet_enable) sc.pulls = {{output.pin, level, pull_release}};
    return sc;
}

// the output driven by a source through one swing while it is off
Scenario capacitance_scenario(const Settings& s, const Cell& cell, const Output& output, const Levels& state) {
    const double half = ramp_ns(s, s.reference_slew_ns) / 2;
    Scenario sc;
    for (const std::string& pin : cell.inputs) {
        sc.waves.push_back(Wave{pin, pin == output.enable ? !output.enable_high : state.at(pin), {}});
    }
    sc.waves.push_back(Wave{output.pin, false,
                            {{capacitance_edge, true, s.reference_slew_ns}, {capacitance_edge + capacitance_window, false, s.reference_slew_ns}}});
    sc.output = output.pin;
    sc.load_pf = 0;
    sc.watch = false;
    sc.stop_ns = capacitance_edge + 2 * capacitance_window;
    sc.max_step_ns = 0.02;
    sc.integrals = {{"vpin_" + output.pin, capacitance_edge - half, capacitance_edge + capacitance_window - half, false},
                    {"vpin_" + output.pin, capacitance_edge + capacitance_window - half, sc.stop_ns, false}};
    return sc;
}

// One edge of a data input while the output is off, from the steady state before it. A node between
// two devices that are both off holds its level from one edge to the next in a fast sequence, but
// after a long wait it takes its steady level, from which the next edge must charge it.
Scenario quiet_scenario(const Settings& s, const Cell& cell, const Output& output, const std::string& input, const Levels& side,
                        bool rising, double slew_ns, const std::string& supply) {
    const double r = ramp_ns(s, slew_ns);
    const double window = r + s.settle_ns;
    Scenario sc;
    for (const std::string& pin : cell.inputs) {
        Wave w{pin, pin == input ? !rising : side.at(pin), {}};
        if (pin == input) w.edges = {{quiet_start + r / 2, rising, slew_ns}};
        sc.waves.push_back(w);
    }
    sc.output = output.pin;
    sc.load_pf = s.reference_load_pf;
    sc.watch = false;
    sc.stop_ns = quiet_start + window;
    sc.max_step_ns = largest_step(s, window);
    sc.integrals = {{supply, quiet_start, sc.stop_ns, false}, {"vpin_" + input, quiet_start, sc.stop_ns, false}};
    return sc;
}

void add_arcs(const Settings& s, const Cell& cell, const Output& output, CellModel& model, ThreeStatePlan& plan, const std::string& netlist,
              const std::vector<std::string>& ports, const std::string& folder, const Corner& corner, std::vector<Job>& jobs) {
    for (const std::string& input : data_inputs(cell, output)) {
        std::vector<Arc> states;
        for (const Arc& a : arcs(cell, output, input)) {
            if (a.side.at(output.enable) == output.enable_high) states.push_back(a);
        }
        if (states.empty()) continue;
        for (const Arc& a : states) {
            if (a.positive != states.front().positive) {
                throw Error(s.path, cell.line, "cell " + cell.name + ": the arc from " + input + " to " + output.pin +
                                                   " is not unate, which aslew char does not handle yet");
            }
        }
        ArcTables tables;
        tables.input = input;
        tables.output = output.pin;
        tables.positive = states.front().positive;
        const size_t arc = model.arcs.size();
        model.arcs.push_back(tables);
        for (const Arc& a : states) {
            for (size_t i = 0; i < s.slews_ns.size(); ++i) {
                ThreeStatePlan::DataRun run;
                run.arc = arc;
                run.slew = i;
                Transient& t = run.transient;
                t.netlist = netlist;
                t.ports = ports;
                t.supplies = cell.supplies;
                t.cell = cell.name;
                t.arc = a;
                t.slew_ns = s.slews_ns[i];
                t.loads_pf = s.loads_pf;
                t.title = "aslew char: " + cell.name + " " + input + " to " + output.pin + state_name(a.side) + ", input transition " +
                          std::to_string(t.slew_ns) + " ns, " + corner.name;
                run.job = jobs.size();
                jobs.push_back({folder + "/" + output.pin + "_from_" + input + state_name(a.side) + "_slew" + std::to_string(i),
                                transient_deck(s, corner, t)});
                plan.data.push_back(std::move(run));
            }
        }
    }
    ArcTables enable;
    enable.input = output.enable;
    enable.output = output.pin;
    enable.positive = output.enable_high;
    enable.type = "three_state_enable";
    model.arcs.push_back(enable);
    ArcTables disable;
    disable.input = output.enable;
    disable.output = output.pin;
    disable.positive = !output.enable_high;
    disable.type = "three_state_disable";
    model.arcs.push_back(disable);
}

}

std::string disable_deck(const Settings& s, const Corner& corner, const Cell& cell, const std::string& netlist,
                         const std::vector<std::string>& ports, const std::vector<Levels>& states) {
    const Output& output = three_state_output(cell);
    for (const std::string& pin : cell.inputs) {
        if (std::find(ports.begin(), ports.end(), pin) == ports.end()) throw Error(netlist, 0, "subckt " + cell.name + " has no port " + pin);
    }
    if (std::find(ports.begin(), ports.end(), output.pin) == ports.end()) {
        throw Error(netlist, 0, "subckt " + cell.name + " has no port " + output.pin);
    }
    if (states.empty()) throw Error("", 0, "cell " + cell.name + ": no data states for the disable delay");
    const double vdd = corner.vdd;
    auto seconds = [](double ns) { return significant(ns * 1e-9, 9); };
    auto held = [&](const Levels& state) {
        return significant(output.function.evaluate(state) ? vdd * (1 - hold_inside) : vdd * hold_inside, 9);
    };
    const bool on = output.enable_high;
    std::ostringstream deck;
    deck << deck_header("aslew char: disable delay of " + cell.name + " at " + corner.name, corner, netlist, cell.supplies);
    for (const std::string& pin : data_inputs(cell, output)) deck << "vpin_" << pin << " " << pin << " 0 0\n";
    deck << "vpin_" << output.enable << " " << output.enable << " 0 pwl(" << pwl(Wave{output.enable, on, {}}, vdd, s.slew_lower, s.slew_upper)
         << ")\n";
    deck << "vhold " << output.pin << " 0 " << held(states.front()) << "\n";
    deck << "xcell";
    for (const std::string& p : ports) deck << " " << p;
    deck << " " << cell.name << "\n";
    deck << ".control\nset num_threads=1\n";
    for (size_t k = 0; k < states.size(); ++k) {
        for (size_t i = 0; i < s.slews_ns.size(); ++i) {
            const size_t index = k * s.slews_ns.size() + i;
            const double r = ramp_ns(s, s.slews_ns[i]);
            const double edge = disable_edge_start + r / 2;
            const double stop = disable_edge_start + r + disable_settle;
            Wave enable{output.enable, on, {{edge, !on, s.slews_ns[i]}}};
            for (const auto& [pin, level] : states[k]) deck << "alter vpin_" << pin << " " << (level ? significant(vdd, 9) : "0") << "\n";
            deck << "alter vhold " << held(states[k]) << "\n";
            deck << "alter @vpin_" << output.enable << "[pwl] = [ " << pwl(enable, vdd, s.slew_lower, s.slew_upper) << " ]\n";
            deck << "tran " << seconds(disable_step) << " " << seconds(stop) << " 0 " << seconds(disable_step) << "\n";
            deck << "meas tran before find i(vhold) at=" << seconds(disable_edge_start - 0.01) << "\n";
            deck << "let target = " << significant(current_share, 9) << " * before\n";
            deck << "let start = " << significant(1 - current_share, 9) << " * before\n";
            deck << "meas tran off when i(vhold)=$&target td=" << seconds(disable_edge_start) << "\n";
            deck << "meas tran going when i(vhold)=$&start td=" << seconds(disable_edge_start) << "\n";
            deck << "let delay = off - " << seconds(edge) << "\n";
            deck << "let transition = off - going\n";
            for (const char* name : {"before", "delay", "transition"}) {
                deck << "echo \"aslew " << index << " " << name << " $&" << name << "\"\n";
            }
        }
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

Disable parse_disable(const std::string& log, const std::string& log_name, const Settings& s, size_t states) {
    const size_t slews = s.slews_ns.size();
    const auto values = read_values(log, log_name, {"before", "delay", "transition"}, static_cast<int>(states * slews));
    Disable found;
    found.delays.assign(states, std::vector<double>(slews, 0.0));
    found.transitions = found.delays;
    for (size_t k = 0; k < states; ++k) {
        for (size_t i = 0; i < slews; ++i) {
            const int index = static_cast<int>(k * slews + i);
            // a driver that delivers no current into the holding source is not on before the edge
            if (!(std::fabs(values.at({index, "before"})) > 1e-6)) {
                throw Error(log_name, 0, "point " + std::to_string(index) + ": the output delivers " +
                                             significant(values.at({index, "before"}), 6) + " A before the enable's edge");
            }
            found.delays[k][i] = values.at({index, "delay"}) * 1e9;
            found.transitions[k][i] = values.at({index, "transition"}) * 1e9;
            if (!(found.transitions[k][i] > 0)) {
                throw Error(log_name, 0, "point " + std::to_string(index) + ": the output's current does not fall");
            }
        }
    }
    return found;
}

Table greatest_at_level(const std::vector<Table>& by_state, const std::vector<bool>& levels, bool level, const std::string& what) {
    if (by_state.size() != levels.size()) throw Error("", 0, what + ": the tables do not match the states");
    Table greatest;
    for (size_t k = 0; k < by_state.size(); ++k) {
        if (levels[k] != level) continue;
        if (greatest.empty()) {
            greatest = by_state[k];
            continue;
        }
        if (by_state[k].size() != greatest.size()) throw Error("", 0, what + ": the states' tables differ in size");
        for (size_t i = 0; i < greatest.size(); ++i) {
            if (by_state[k][i].size() != greatest[i].size()) throw Error("", 0, what + ": the states' tables differ in size");
            for (size_t j = 0; j < greatest[i].size(); ++j) greatest[i][j] = std::max(greatest[i][j], by_state[k][i][j]);
        }
    }
    if (greatest.empty()) throw Error("", 0, what + ": no data state gives it");
    return greatest;
}

ThreeStatePlan plan_three_state(const Settings& settings, const Corner& corner, size_t c, const std::string& netlist,
                                const std::vector<std::string>& ports, const std::string& runs, std::vector<Job>& jobs,
                                CellModel& model) {
    const Cell& cell = settings.cells[c];
    const Output& output = three_state_output(cell);
    ThreeStatePlan plan;
    plan.cell = c;
    plan.settings = on_grid(settings, cell.grid);
    const Settings& s = plan.settings;
    const std::string supply = supply_source(cell.supplies);
    const std::vector<std::string> data = data_inputs(cell, output);
    const std::vector<Levels> states = level_states(data);
    const std::string folder = runs + "/" + cell.name;
    auto deck = [&](const std::string& name, const std::string& title, const std::vector<Scenario>& scenarios) {
        jobs.push_back({folder + "/" + name, scenario_deck(s, corner, netlist, ports, cell.supplies, cell.name,
                                                           "aslew char: " + cell.name + " " + title + ", " + corner.name, scenarios)});
        return jobs.size() - 1;
    };

    add_arcs(s, cell, output, model, plan, netlist, ports, folder, corner, jobs);

    // enable edges at every load, and a quiet enable and a disable at the reference load
    const size_t reference_load = index_of(s.loads_pf, s.reference_load_pf);
    for (size_t i = 0; i < s.slews_ns.size(); ++i) {
        ThreeStatePlan::EnableRun run;
        run.slew = i;
        for (const Levels& state : states) {
            for (size_t j = 0; j < s.loads_pf.size(); ++j) run.cases.push_back({state, EnableEdge::enable, j});
            run.cases.push_back({state, EnableEdge::quiet_enable, reference_load});
            run.cases.push_back({state, EnableEdge::disable, reference_load});
        }
        for (const EnableCase& e : run.cases) run.scenarios.push_back(enable_scenario(s, cell, output, e, s.slews_ns[i], supply));
        run.job = deck(output.pin + "_from_" + output.enable + "_slew" + std::to_string(i),
                       output.pin + " from " + output.enable + ", input transition " + std::to_string(s.slews_ns[i]) + " ns", run.scenarios);
        plan.enable.push_back(std::move(run));
    }

    plan.disable_states = states;
    plan.disable_job = jobs.size();
    jobs.push_back({folder + "/" + output.pin + "_disable", disable_deck(s, corner, cell, netlist, ports, states)});

    for (const Levels& state : states) plan.capacitance.push_back(capacitance_scenario(s, cell, output, state));
    plan.capacitance_job = deck(output.pin + "_capacitance", "capacitance of " + output.pin + " while off", plan.capacitance);

    for (const std::string& input : data) {
        for (const Levels& others : level_states(data, input)) {
            ThreeStatePlan::QuietRun run;
            run.input = input;
            run.side = with(others, output.enable, !output.enable_high);
            for (const double slew : s.slews_ns) {
                for (const bool rising : {true, false}) {
                    run.scenarios.push_back(quiet_scenario(s, cell, output, input, run.side, rising, slew, supply));
                }
            }
            const std::string name = input + "_quiet" + state_name(run.side);
            run.job = deck(name, name, run.scenarios);
            plan.quiet.push_back(std::move(run));
        }
    }

    plan.leakage_states = level_states(cell.inputs);
    plan.leakage_job = jobs.size();
    jobs.push_back({folder + "/leakage", leakage_deck(corner, netlist, ports, cell.supplies, cell.name, plan.leakage_states)});
    return plan;
}

namespace {

// what the steps of reading one three-state cell's runs share
struct Reading {
    const Corner& corner;
    const ThreeStatePlan& plan;
    const std::vector<Outcome>& outcomes;
    CellModel& model;
    const Settings& s;
    const Cell& cell;
    const Output& output;
    std::map<Levels, double> leakage;  // pW
    std::vector<bool> levels;          // the output's level in each data state
    // the input charges at the reference point: a data input's in each state, the enable's by edge
    std::map<std::string, std::vector<Point>> data_charges;
    std::vector<double> enable_rise_charges, enable_fall_charges;

    PinModel& pin(const std::string& name) {
        for (PinModel& p : model.pins) {
            if (p.name == name) return p;
        }
        throw Error("", 0, "cell " + cell.name + " has no pin " + name);
    }

    ArcTables& arc(const std::string& type) {
        for (ArcTables& a : model.arcs) {
            if (a.type == type) return a;
        }
        throw Error("", 0, "cell " + cell.name + " has no " + type + " arc");
    }

    // the leakage over an edge's window, the mean of the states before and after it; pW times ns is 1e-9 pJ
    double leaked(const Levels& state, const std::string& input, double window_ns) const {
        return (leakage.at(with(state, input, false)) + leakage.at(with(state, input, true))) / 2 * window_ns * 1e-9;
    }

    size_t state_index(const Levels& state) const {
        const auto found = std::find(plan.disable_states.begin(), plan.disable_states.end(), state);
        if (found == plan.disable_states.end()) throw Error("", 0, "cell " + cell.name + ": an unknown data state");
        return static_cast<size_t>(found - plan.disable_states.begin());
    }
};

void read_leakage(Reading& r) {
    const Outcome& leak = r.outcomes[r.plan.leakage_job];
    const std::vector<double> powers = parse_leakage(leak.log, leak.log_path, r.corner, r.plan.leakage_states.size());
    for (size_t k = 0; k < powers.size(); ++k) {
        r.model.leakage.push_back({when(r.plan.leakage_states[k]), powers[k]});
        r.leakage[r.plan.leakage_states[k]] = powers[k];
    }
}

// the slowest side state at each point, each figure on its own
void read_data_arcs(Reading& r) {
    const Settings& s = r.s;
    const size_t reference_slew = index_of(s.slews_ns, s.reference_slew_ns);
    const size_t reference_load = index_of(s.loads_pf, s.reference_load_pf);
    std::map<std::tuple<size_t, size_t, size_t>, std::vector<Point>> gathered;  // arc, slew, load
    for (const ThreeStatePlan::DataRun& run : r.plan.data) {
        const Outcome& out = r.outcomes[run.job];
        std::vector<Point> points = parse_transient(out.log, out.log_path, s, r.corner, run.transient);
        for (Point& p : points) {
            const double energy = r.leaked(run.transient.arc.side, run.transient.arc.input, p.window_ns);
            p.energy_rise -= energy;
            p.energy_fall -= energy;
        }
        for (size_t j = 0; j < points.size(); ++j) gathered[{run.arc, run.slew, j}].push_back(points[j]);
    }
    for (ArcTables& a : r.model.arcs) {
        if (a.type != "combinational") continue;
        for (Table* t : {&a.cell_rise, &a.cell_fall, &a.rise_transition, &a.fall_transition, &a.rise_power, &a.fall_power}) *t = empty_table(s);
    }
    for (const auto& [key, points] : gathered) {
        const auto [a, i, j] = key;
        ArcTables& arc = r.model.arcs[a];
        const Point worst = worst_of(points);
        arc.cell_rise[i][j] = worst.delay_rise;
        arc.cell_fall[i][j] = worst.delay_fall;
        arc.rise_transition[i][j] = worst.transition_rise;
        arc.fall_transition[i][j] = worst.transition_fall;
        arc.rise_power[i][j] = worst.energy_rise;
        arc.fall_power[i][j] = worst.energy_fall;
        if (i == reference_slew && j == reference_load) r.data_charges[arc.input].push_back(worst);
    }
}

// data edges while the output is off
void read_quiet_edges(Reading& r) {
    const double vdd = r.corner.vdd;
    const size_t reference_slew = index_of(r.s.slews_ns, r.s.reference_slew_ns);
    for (const ThreeStatePlan::QuietRun& run : r.plan.quiet) {
        const Outcome& out = r.outcomes[run.job];
        const auto observed = parse_scenarios(out.log, out.log_path, run.scenarios);
        InputPower power;
        power.when = when(run.side);
        for (size_t i = 0; i < r.s.slews_ns.size(); ++i) {
            const Observation& rise = observed[2 * i];
            const Observation& fall = observed[2 * i + 1];
            const double leak = r.leaked(run.side, run.input, run.scenarios[2 * i].stop_ns - quiet_start);
            power.rise.push_back(-vdd * rise.integrals[0] * 1e12 - leak);
            power.fall.push_back(-vdd * fall.integrals[0] * 1e12 - leak);
            if (i == reference_slew) {
                Point p;
                p.input_rise_pf = -rise.integrals[1] / vdd * 1e12;
                p.input_fall_pf = fall.integrals[1] / vdd * 1e12;
                if (!(p.input_rise_pf > 0) || !(p.input_fall_pf > 0)) {
                    throw Error(out.log_path, 0, "the charge into " + run.input + " has the wrong sign");
                }
                r.data_charges[run.input].push_back(p);
            }
        }
        r.pin(run.input).power.push_back(power);
    }
}

// The enable's delay, transition and energy in the slowest data state. The enable pin holds what an
// edge draws while the output stays, the quiet enable on its rise and the disable on its fall.
void read_enable(Reading& r) {
    const Settings& s = r.s;
    const Output& output = r.output;
    const double vdd = r.corner.vdd;
    const double tolerance = vdd * s.settled_pct / 100.0;
    const size_t slews = s.slews_ns.size();
    const size_t reference_slew = index_of(s.slews_ns, s.reference_slew_ns);
    const size_t reference_load = index_of(s.loads_pf, s.reference_load_pf);
    // an output that is on while its enable is high is turned on by the enable's rise
    const bool enable_rises = output.enable_high;
    auto charge_of = [&](double integral, bool rising) { return (rising ? -integral : integral) / vdd * 1e12; };
    std::map<Levels, InputPower> enable_power;  // by data state
    for (const Levels& state : r.plan.disable_states) {
        enable_power[state].when = when(state);
        enable_power[state].rise.assign(slews, 0.0);
        enable_power[state].fall.assign(slews, 0.0);
    }
    const size_t states = r.plan.disable_states.size();
    std::vector<Table> delays(states, empty_table(s)), transitions = delays, energies = delays;
    for (const ThreeStatePlan::EnableRun& run : r.plan.enable) {
        const Outcome& out = r.outcomes[run.job];
        const auto observed = parse_scenarios(out.log, out.log_path, run.scenarios);
        std::map<Levels, double> quiet;
        for (size_t k = 0; k < observed.size(); ++k) {
            const EnableCase& c = run.cases[k];
            const Observation& o = observed[k];
            const bool level = output.function.evaluate(c.state);
            if (std::fabs(o.final_v - (level ? vdd : 0.0)) > tolerance) {
                throw Error(out.log_path, 0, "point " + std::to_string(k) + ": " + output.pin + " ends at " + significant(o.final_v, 6) +
                                                 " V, not within " + significant(s.settled_pct, 6) + " % of " +
                                                 significant(level ? vdd : 0.0, 6) + " V");
            }
            if (c.edge == EnableEdge::enable) continue;
            const double window = run.scenarios[k].stop_ns - run.scenarios[k].watch_from_ns;
            const double energy = -vdd * o.integrals[0] * 1e12 - r.leaked(c.state, output.enable, window);
            const bool rising = (c.edge == EnableEdge::quiet_enable) == enable_rises;
            if (c.edge == EnableEdge::quiet_enable) quiet[c.state] = energy;
            (rising ? enable_power[c.state].rise : enable_power[c.state].fall)[run.slew] = energy;
            if (c.edge == EnableEdge::disable && run.slew == reference_slew) {
                (rising ? r.enable_rise_charges : r.enable_fall_charges).push_back(charge_of(o.integrals[1], rising));
            }
        }
        for (size_t k = 0; k < observed.size(); ++k) {
            const EnableCase& c = run.cases[k];
            if (c.edge != EnableEdge::enable) continue;
            const Observation& o = observed[k];
            const bool level = output.function.evaluate(c.state);
            if (!o.crossed || !o.has_slew) throw Error(out.log_path, 0, "point " + std::to_string(k) + ": the output did not switch");
            const double edge = run.scenarios[k].watch_from_ns + ramp_ns(s, s.slews_ns[run.slew]) / 2;
            const double window = run.scenarios[k].stop_ns - run.scenarios[k].watch_from_ns;
            const double load = s.loads_pf[c.load] * 1e-12;
            const double energy = (-vdd * o.integrals[0] - (level ? load * vdd * vdd : 0.0)) * 1e12 -
                                  r.leaked(c.state, output.enable, window) - quiet.at(c.state);
            const size_t state = r.state_index(c.state);
            delays[state][run.slew][c.load] = o.cross_ns - edge;
            transitions[state][run.slew][c.load] = o.slew_ns;
            energies[state][run.slew][c.load] = energy;
            if (run.slew == reference_slew && c.load == reference_load) {
                (enable_rises ? r.enable_rise_charges : r.enable_fall_charges).push_back(charge_of(o.integrals[1], enable_rises));
            }
        }
    }
    for (const auto& [state, power] : enable_power) r.pin(output.enable).power.push_back(power);
    ArcTables& enable = r.arc("three_state_enable");
    for (const bool level : {true, false}) {
        const std::string what = "cell " + r.cell.name + ": enable to " + (level ? "1" : "0");
        (level ? enable.cell_rise : enable.cell_fall) = greatest_at_level(delays, r.levels, level, what);
        (level ? enable.rise_transition : enable.fall_transition) = greatest_at_level(transitions, r.levels, level, what);
        (level ? enable.rise_power : enable.fall_power) = greatest_at_level(energies, r.levels, level, what);
    }
}

// the slowest data state, the same at every load; 0 to z is the rise table and 1 to z the fall table
void read_disable(Reading& r) {
    const Settings& s = r.s;
    const Outcome& off = r.outcomes[r.plan.disable_job];
    const size_t states = r.plan.disable_states.size();
    const Disable measured = parse_disable(off.log, off.log_path, s, states);
    std::vector<Table> delays(states, empty_table(s)), transitions = delays;
    for (size_t k = 0; k < states; ++k) {
        for (size_t i = 0; i < s.slews_ns.size(); ++i) {
            for (size_t j = 0; j < s.loads_pf.size(); ++j) {
                delays[k][i][j] = measured.delays[k][i];
                transitions[k][i][j] = measured.transitions[k][i];
            }
        }
    }
    ArcTables& disable = r.arc("three_state_disable");
    for (const bool level : {false, true}) {
        const std::string what = "cell " + r.cell.name + ": disable from " + (level ? "1" : "0");
        (level ? disable.cell_fall : disable.cell_rise) = greatest_at_level(delays, r.levels, level, what);
        (level ? disable.fall_transition : disable.rise_transition) = greatest_at_level(transitions, r.levels, level, what);
    }
}

// the output's capacitance while off, the greater over the data states
void read_output_capacitance(Reading& r) {
    const double vdd = r.corner.vdd;
    const Outcome& charge = r.outcomes[r.plan.capacitance_job];
    const auto observed = parse_scenarios(charge.log, charge.log_path, r.plan.capacitance);
    std::vector<Point> points;
    for (const Observation& o : observed) {
        Point p;
        p.input_rise_pf = -o.integrals[0] / vdd * 1e12;
        p.input_fall_pf = o.integrals[1] / vdd * 1e12;
        if (!(p.input_rise_pf > 0) || !(p.input_fall_pf > 0)) {
            throw Error(charge.log_path, 0, "the charge into " + r.output.pin + " has the wrong sign");
        }
        points.push_back(p);
    }
    PinModel& pad = r.pin(r.output.pin);
    const Point worst = worst_of(points);
    pad.rise_capacitance = worst.input_rise_pf;
    pad.fall_capacitance = worst.input_fall_pf;
}

// each input's capacitance: the greatest over the states measured
void fill_input_capacitances(Reading& r) {
    for (PinModel& pin : r.model.pins) {
        if (!pin.input) continue;
        if (pin.name == r.output.enable) {
            if (r.enable_rise_charges.empty() || r.enable_fall_charges.empty()) {
                throw Error("", 0, "cell " + r.cell.name + ": no charge of " + pin.name + " at the reference point");
            }
            pin.rise_capacitance = *std::max_element(r.enable_rise_charges.begin(), r.enable_rise_charges.end());
            pin.fall_capacitance = *std::max_element(r.enable_fall_charges.begin(), r.enable_fall_charges.end());
        } else {
            const auto found = r.data_charges.find(pin.name);
            if (found == r.data_charges.end()) {
                throw Error(r.s.path, r.cell.line, "cell " + r.model.name + ": input " + pin.name + " reaches no output");
            }
            const Point worst = worst_of(found->second);
            pin.rise_capacitance = worst.input_rise_pf;
            pin.fall_capacitance = worst.input_fall_pf;
        }
        if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0)) {
            throw Error(r.s.path, r.cell.line, "cell " + r.model.name + ": no positive capacitance for " + pin.name);
        }
    }
}

}

void read_three_state(const Corner& corner, const ThreeStatePlan& plan, const std::vector<Outcome>& outcomes, CellModel& model) {
    const Cell& cell = plan.settings.cells[plan.cell];
    Reading r{corner, plan, outcomes, model, plan.settings, cell, three_state_output(cell), {}, {}, {}, {}, {}};
    for (const Levels& state : plan.disable_states) r.levels.push_back(r.output.function.evaluate(state));
    read_leakage(r);
    read_data_arcs(r);
    read_quiet_edges(r);
    read_enable(r);
    read_disable(r);
    read_output_capacitance(r);
    fill_input_capacitances(r);
}

}
