#include "char/characterise.hpp"

#include "char/deck.hpp"
#include "char/runner.hpp"
#include "char/scenario.hpp"
#include "char/sequential.hpp"
#include "char/three_state.hpp"
#include "char/verilog.hpp"
#include "lef/lef.hpp"
#include "util/atomic_file.hpp"
#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>

namespace aslew::chr {

namespace {

using Levels = std::map<std::string, bool>;

struct Netlist {
    std::string path;
    std::vector<std::string> ports;
};

struct Planned {
    size_t cell = 0;
    size_t arc = 0;    // into CellModel::arcs
    size_t state = 0;  // side state of that arc
    size_t slew = 0;
    size_t job = 0;
    Transient transient;
};

// an input's edges in one state of the others that switch no output
struct Quiet {
    size_t cell = 0;
    std::string input;
    Levels side;
    size_t job = 0;
    std::vector<Scenario> scenarios;
    std::vector<double> windows_ns;
};

// every ngspice run of the combinational cells, and what each one measures
struct Plan {
    std::vector<Job> jobs;
    std::vector<Planned> arcs;
    std::vector<Quiet> quiet;
    std::vector<std::vector<Levels>> leakage_states;  // by cell
    std::vector<size_t> leakage_job;
};

// leakage of each combinational cell in each input state, pW
using LeakageByCell = std::vector<std::map<Levels, double>>;

// the measured points of every side state, by cell, arc, slew and load
using Gathered = std::map<std::tuple<size_t, size_t, size_t, size_t>, std::vector<Point>>;

Table empty_table(const Settings& s) {
    return Table(s.slews_ns.size(), std::vector<double>(s.loads_pf.size(), 0.0));
}

Scenario quiet_scenario(const Settings& s, const Cell& cell, const std::string& input, const Levels& side, double slew_ns,
                        double& window_ns) {
    const double ramp = ramp_ns(s, slew_ns);
    window_ns = ramp + s.settle_ns;
    const double rise = quiet_start + ramp / 2, fall = rise + window_ns;
    Scenario sc;
    for (const std::string& pin : cell.inputs) {
        Wave w{pin, pin == input ? false : side.at(pin), {}};
        if (pin == input) w.edges = {{rise, true, slew_ns}, {fall, false, slew_ns}};
        sc.waves.push_back(w);
    }
    sc.output = cell.outputs.front().pin;
    for (size_t k = 1; k < cell.outputs.size(); ++k) sc.also_loaded.push_back(cell.outputs[k].pin);
    sc.load_pf = s.reference_load_pf;
    sc.watch = false;
    sc.stop_ns = quiet_start + 2 * window_ns;
    sc.max_step_ns = std::clamp(window_ns / 400, 0.002, 0.02);
    const std::string supply = supply_source(cell.supplies);
    sc.integrals = {{supply, quiet_start, quiet_start + window_ns, false}, {supply, quiet_start + window_ns, quiet_start + 2 * window_ns, false}};
    return sc;
}

Library open_library(const Request& request) {
    Library library;
    library.settings = load_settings(request.settings);
    library.corner = load_corner(request.limits, request.corner);
    library.name = "aslew_" + library.corner.name;
    library.command = request.command;
    return library;
}

Netlist netlist_of(const Request& request, const Cell& cell) {
    Netlist netlist;
    netlist.path = std::filesystem::absolute(request.extracted + "/" + cell.name + ".spice").string();
    netlist.ports = subckt_ports(netlist.path, cell.name);
    return netlist;
}

// the cell's LEF in the first folder that has one
std::string lef_of(const std::vector<std::string>& folders, const std::string& cell) {
    for (const std::string& folder : folders) {
        const std::string path = folder + "/" + cell + ".lef";
        if (std::filesystem::exists(path)) return path;
    }
    std::string searched;
    for (const std::string& folder : folders) searched += (searched.empty() ? "" : ", ") + folder;
    throw Error("", 0, "no " + cell + ".lef in " + searched);
}

// the cell's area, signal ports and pins, each port checked against the settings
CellModel describe(const Settings& s, const Cell& cell, const Netlist& netlist, const std::vector<std::string>& lef_folders) {
    CellModel model;
    model.name = cell.name;
    model.kind = cell.kind;
    model.grid = cell.grid;
    const auto [width, height] = lef::macro_size(lef_of(lef_folders, cell.name), cell.name);
    model.area = width * height;
    for (const Supply& supply : cell.supplies) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), supply.port) == netlist.ports.end()) {
            throw Error(s.path, cell.line, "cell " + cell.name + ": " + netlist.path + " has no supply port " + supply.port);
        }
    }
    model.supplies.clear();
    for (const std::string& p : netlist.ports) {
        const auto supply = std::find_if(cell.supplies.begin(), cell.supplies.end(), [&](const Supply& y) { return y.port == p; });
        if (supply != cell.supplies.end()) {
            model.supplies.push_back(*supply);
            continue;
        }
        bool known = std::find(cell.inputs.begin(), cell.inputs.end(), p) != cell.inputs.end();
        for (const Output& o : cell.outputs) known = known || o.pin == p;
        if (!known) throw Error(s.path, cell.line, "cell " + cell.name + ": port " + p + " of " + netlist.path + " is not listed");
        model.ports.push_back(p);
    }
    for (const std::string& p : cell.inputs) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), p) == netlist.ports.end()) {
            throw Error(s.path, cell.line, "cell " + cell.name + ": " + netlist.path + " has no port " + p);
        }
        PinModel pin;
        pin.name = p;
        model.pins.push_back(pin);
    }
    for (const Output& o : cell.outputs) {
        if (std::find(netlist.ports.begin(), netlist.ports.end(), o.pin) == netlist.ports.end()) {
            throw Error(s.path, cell.line, "cell " + cell.name + ": " + netlist.path + " has no port " + o.pin);
        }
        PinModel pin;
        pin.name = o.pin;
        pin.input = false;
        pin.function = o.function.liberty();
        pin.verilog = o.function.verilog();
        if (!o.enable.empty()) {
            pin.three_state = (o.enable_high ? "!" : "") + o.enable;
            pin.enable = o.enable;
            pin.enable_high = o.enable_high;
        }
        model.pins.push_back(pin);
    }
    return model;
}

// one run for each arc, side state and input transition, stepping through the loads
void plan_arcs(const Library& library, size_t c, const Netlist& netlist, const std::string& base, CellModel& model, Plan& plan) {
    const Cell& cell = library.settings.cells[c];
    const Settings s = on_grid(library.settings, cell.grid);
    for (const Output& o : cell.outputs) {
        for (const std::string& input : cell.inputs) {
            std::vector<Arc> states = arcs(cell, o, input);
            if (states.empty()) continue;
            for (const Arc& a : states) {
                if (a.positive != states.front().positive) {
                    throw Error(s.path, cell.line, "cell " + cell.name + ": the arc from " + input + " to " + o.pin +
                                                       " is not unate, which aslew char does not handle yet");
                }
            }
            ArcTables tables;
            tables.input = input;
            tables.output = o.pin;
            tables.positive = states.front().positive;
            const size_t arc_index = model.arcs.size();
            model.arcs.push_back(tables);
            for (size_t st = 0; st < states.size(); ++st) {
                for (size_t i = 0; i < s.slews_ns.size(); ++i) {
                    Planned p;
                    p.cell = c;
                    p.arc = arc_index;
                    p.state = st;
                    p.slew = i;
                    Transient& t = p.transient;
                    t.netlist = netlist.path;
                    t.ports = netlist.ports;
                    t.supplies = cell.supplies;
                    t.cell = cell.name;
                    t.arc = states[st];
                    t.slew_ns = s.slews_ns[i];
                    t.loads_pf = s.loads_pf;
                    t.title = "aslew char: " + cell.name + " " + input + " to " + o.pin + state_name(t.arc.side) +
                              ", input transition " + std::to_string(t.slew_ns) + " ns, " + library.corner.name;
                    const std::string folder =
                        base + "/" + cell.name + "/" + o.pin + "_from_" + input + state_name(t.arc.side) + "_slew" + std::to_string(i);
                    p.job = plan.jobs.size();
                    plan.jobs.push_back({folder, transient_deck(s, library.corner, t)});
                    plan.arcs.push_back(std::move(p));
                }
            }
        }
    }
}

// input edges that switch no output, one run for each input and side state
void plan_quiet_edges(const Library& library, size_t c, const Netlist& netlist, const std::string& base, Plan& plan) {
    const Cell& cell = library.settings.cells[c];
    const Settings s = on_grid(library.settings, cell.grid);
    for (const std::string& input : cell.inputs) {
        for (const Levels& side : level_states(cell.inputs, input)) {
            if (switching_outputs(cell, input, side) != 0) continue;
            Quiet q;
            q.cell = c;
            q.input = input;
            q.side = side;
            for (const double slew : s.slews_ns) {
                double window = 0;
                q.scenarios.push_back(quiet_scenario(s, cell, input, side, slew, window));
                q.windows_ns.push_back(window);
            }
            q.job = plan.jobs.size();
            const std::string name = input + "_quiet" + state_name(side);
            plan.jobs.push_back({base + "/" + cell.name + "/" + name,
                                 scenario_deck(s, library.corner, netlist.path, netlist.ports, cell.supplies, cell.name,
                                               "aslew char: " + cell.name + " " + name + ", " + library.corner.name, q.scenarios)});
            plan.quiet.push_back(std::move(q));
        }
    }
}

// leakage in every input state
void plan_leakage(const Library& library, size_t c, const Netlist& netlist, const std::string& base, Plan& plan) {
    const Cell& cell = library.settings.cells[c];
    const std::vector<Levels> states = level_states(cell.inputs);
    plan.leakage_states[c] = states;
    plan.leakage_job[c] = plan.jobs.size();
    plan.jobs.push_back({base + "/" + cell.name + "/leakage",
                         leakage_deck(library.corner, netlist.path, netlist.ports, cell.supplies, cell.name, states)});
}

LeakageByCell read_leakage(Library& library, const Plan& plan, const std::vector<Outcome>& outcomes) {
    const Settings& s = library.settings;
    LeakageByCell leakage(library.cells.size());
    for (size_t c = 0; c < library.cells.size(); ++c) {
        if (s.cells[c].sequential || s.cells[c].three_state()) continue;
        const Outcome& leak = outcomes[plan.leakage_job[c]];
        const std::vector<double> powers = parse_leakage(leak.log, leak.log_path, library.corner, plan.leakage_states[c].size());
        for (size_t k = 0; k < powers.size(); ++k) {
            library.cells[c].leakage.push_back({when(plan.leakage_states[c][k]), powers[k]});
            leakage[c][plan.leakage_states[c][k]] = powers[k];
        }
    }
    return leakage;
}

// leakage over an edge's window: the mean of the states before and after it, in pW
double edge_leakage(const LeakageByCell& leakage, size_t cell, const Levels& side, const std::string& input) {
    Levels low = side, high = side;
    low[input] = false;
    high[input] = true;
    return (leakage[cell].at(low) + leakage[cell].at(high)) / 2;
}

Gathered read_arcs(const Library& library, const Plan& plan, const std::vector<Outcome>& outcomes, const LeakageByCell& leakage) {
    Gathered gathered;
    for (const Planned& p : plan.arcs) {
        const Settings s = on_grid(library.settings, library.settings.cells[p.cell].grid);
        std::vector<Point> points = parse_transient(outcomes[p.job].log, outcomes[p.job].log_path, s, library.corner, p.transient);
        const double static_power = edge_leakage(leakage, p.cell, p.transient.arc.side, p.transient.arc.input);
        for (Point& pt : points) {
            // pW times ns is 1e-9 pJ
            pt.energy_rise -= static_power * pt.window_ns * 1e-9;
            pt.energy_fall -= static_power * pt.window_ns * 1e-9;
        }
        share_energy(points, s.loads_pf, switching_outputs(s.cells[p.cell], p.transient.arc.input, p.transient.arc.side));
        for (size_t j = 0; j < points.size(); ++j) gathered[{p.cell, p.arc, p.slew, j}].push_back(points[j]);
    }
    return gathered;
}

void read_quiet_edges(Library& library, const Plan& plan, const std::vector<Outcome>& outcomes, const LeakageByCell& leakage) {
    const Settings& s = library.settings;
    for (const Quiet& q : plan.quiet) {
        const Outcome& out = outcomes[q.job];
        const auto observed = parse_scenarios(out.log, out.log_path, q.scenarios);
        const Cell& cell = s.cells[q.cell];
        const double static_power = edge_leakage(leakage, q.cell, q.side, q.input);
        Levels low = q.side;
        low[q.input] = false;
        const bool level = cell.outputs.front().function.evaluate(low);
        InputPower power;
        power.when = when(q.side);
        for (size_t i = 0; i < observed.size(); ++i) {
            const double rail = level ? library.corner.vdd : 0.0;
            if (std::fabs(observed[i].final_v - rail) > library.corner.vdd * s.settled_pct / 100.0) {
                throw Error(out.log_path, 0, "point " + std::to_string(i) + ": " + cell.outputs.front().pin + " ends at " +
                                                 significant(observed[i].final_v, 6) + " V after edges that should not move it");
            }
            const double leak = static_power * q.windows_ns[i] * 1e-9;
            power.rise.push_back(-library.corner.vdd * observed[i].integrals[0] * 1e12 - leak);
            power.fall.push_back(-library.corner.vdd * observed[i].integrals[1] * 1e12 - leak);
        }
        for (PinModel& pin : library.cells[q.cell].pins) {
            if (pin.name == q.input) pin.power.push_back(power);
        }
    }
}

// the slowest side state at each point, each figure on its own; gives the points at the reference
std::map<std::pair<size_t, std::string>, std::vector<Point>> fill_tables(Library& library, const Gathered& gathered) {
    for (size_t c = 0; c < library.cells.size(); ++c) {
        if (library.settings.cells[c].three_state()) continue;
        const Settings s = on_grid(library.settings, library.settings.cells[c].grid);
        for (ArcTables& a : library.cells[c].arcs) {
            for (Table* t : {&a.cell_rise, &a.cell_fall, &a.rise_transition, &a.fall_transition, &a.rise_power, &a.fall_power}) {
                *t = empty_table(s);
            }
        }
    }
    std::map<std::pair<size_t, std::string>, std::vector<Point>> at_reference;  // cell, input
    for (const auto& [key, states] : gathered) {
        const auto [c, a, i, j] = key;
        const Settings s = on_grid(library.settings, library.settings.cells[c].grid);
        const size_t reference_slew = index_of(s.slews_ns, s.reference_slew_ns);
        const size_t reference_load = index_of(s.loads_pf, s.reference_load_pf);
        ArcTables& arc = library.cells[c].arcs[a];
        const Point worst = worst_of(states);
        arc.cell_rise[i][j] = worst.delay_rise;
        arc.cell_fall[i][j] = worst.delay_fall;
        arc.rise_transition[i][j] = worst.transition_rise;
        arc.fall_transition[i][j] = worst.transition_fall;
        arc.rise_power[i][j] = worst.energy_rise;
        arc.fall_power[i][j] = worst.energy_fall;
        if (i == reference_slew && j == reference_load) at_reference[{c, arc.input}].push_back(worst);
    }
    return at_reference;
}

// each input's capacitance: the greatest over its arcs at the reference point
void fill_input_capacitances(Library& library, const std::map<std::pair<size_t, std::string>, std::vector<Point>>& at_reference) {
    const Settings& s = library.settings;
    for (size_t c = 0; c < library.cells.size(); ++c) {
        if (s.cells[c].sequential || s.cells[c].three_state()) continue;
        CellModel& model = library.cells[c];
        for (PinModel& pin : model.pins) {
            if (!pin.input) continue;
            const auto found = at_reference.find({c, pin.name});
            if (found == at_reference.end()) {
                throw Error(s.path, s.cells[c].line, "cell " + model.name + ": input " + pin.name + " reaches no output");
            }
            const Point worst = worst_of(found->second);
            pin.rise_capacitance = worst.input_rise_pf;
            pin.fall_capacitance = worst.input_fall_pf;
        }
    }
}

void characterise_flops(const Request& request, Library& library, const std::string& base) {
    const Settings& s = library.settings;
    for (size_t c = 0; c < s.cells.size(); ++c) {
        if (!s.cells[c].sequential) continue;
        const Netlist netlist = netlist_of(request, s.cells[c]);
        CellModel& model = library.cells[c];
        model.sequential = true;
        model.flop = s.cells[c].flop;
        characterise_flop(s, library.corner, s.cells[c], netlist.path, netlist.ports, base + "/" + s.cells[c].name, request.jobs,
                          model);
    }
}

void write_views(const Request& request, const Library& library) {
    namespace fs = std::filesystem;
    fs::create_directories(fs::path(request.liberty).parent_path().empty() ? "." : fs::path(request.liberty).parent_path());
    write_file_atomically(request.liberty, liberty(library));
    if (!request.verilog.empty()) {
        fs::create_directories(request.verilog);
        for (const CellModel& model : library.cells) {
            write_file_atomically(request.verilog + "/" + model.name + ".v", verilog(library, model));
        }
    }
}

}

size_t switching_outputs(const Cell& cell, const std::string& input, const std::map<std::string, bool>& side) {
    std::map<std::string, bool> levels = side;
    size_t count = 0;
    for (const Output& o : cell.outputs) {
        levels[input] = false;
        const bool low = o.function.evaluate(levels);
        levels[input] = true;
        count += low != o.function.evaluate(levels);
    }
    return count;
}

void share_energy(std::vector<Point>& points, const std::vector<double>& loads_pf, size_t outputs) {
    if (outputs == 0) throw Error("", 0, "an arc that switches no output has no energy to share");
    if (points.size() != loads_pf.size() || points.empty()) throw Error("", 0, "the points do not match the loads");
    const size_t smallest = static_cast<size_t>(std::min_element(loads_pf.begin(), loads_pf.end()) - loads_pf.begin());
    const double others = static_cast<double>(outputs - 1) / static_cast<double>(outputs);
    const double rise = points[smallest].energy_rise * others, fall = points[smallest].energy_fall * others;
    for (Point& p : points) {
        p.energy_rise -= rise;
        p.energy_fall -= fall;
    }
}

Library characterise(const Request& request) {
    Library library = open_library(request);
    const Settings& s = library.settings;
    const std::string base = request.runs + "/" + library.corner.name;
    std::filesystem::remove_all(base);

    Plan plan;
    std::vector<ThreeStatePlan> three_state;
    plan.leakage_states.resize(s.cells.size());
    plan.leakage_job.resize(s.cells.size());
    for (size_t c = 0; c < s.cells.size(); ++c) {
        const Netlist netlist = netlist_of(request, s.cells[c]);
        CellModel model = describe(s, s.cells[c], netlist, request.lef);
        if (s.cells[c].three_state()) {
            three_state.push_back(plan_three_state(s, library.corner, c, netlist.path, netlist.ports, base, plan.jobs, model));
        } else if (!s.cells[c].sequential) {
            plan_arcs(library, c, netlist, base, model, plan);
            plan_quiet_edges(library, c, netlist, base, plan);
            plan_leakage(library, c, netlist, base, plan);
        }
        library.cells.push_back(std::move(model));
    }

    std::cerr << "aslew char: " << plan.jobs.size() << " ngspice runs at " << library.corner.name << ", " << request.jobs
              << " at a time\n";
    const std::vector<Outcome> outcomes = run_all(plan.jobs, request.jobs);
    const LeakageByCell leakage = read_leakage(library, plan, outcomes);
    const Gathered gathered = read_arcs(library, plan, outcomes, leakage);
    read_quiet_edges(library, plan, outcomes, leakage);
    fill_input_capacitances(library, fill_tables(library, gathered));
    for (const ThreeStatePlan& p : three_state) read_three_state(library.corner, p, outcomes, library.cells[p.cell]);
    characterise_flops(request, library, base);
    write_views(request, library);
    return library;
}

}
