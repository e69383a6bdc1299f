#pragma once

#include "char/config.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace aslew::chr {

// the ports of a .subckt in a netlist, in order
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

struct Arc {
    std::string input;
    std::string output;
    bool positive = true;                   // the output follows the input
    std::map<std::string, bool> side;        // the other inputs, held
};

// every combination of levels of the pins other than `except`, the first such pin in the lowest bit
std::vector<std::map<std::string, bool>> level_states(const std::vector<std::string>& pins, const std::string& except = "");

// an input edge's time from rail to rail for a transition between the slew thresholds, ns
double ramp_ns(const Settings& settings, double slew_ns);

// a state of pins as a Liberty condition, A&!B, and as a part of a run's name, _A1_B0
std::string when(const std::map<std::string, bool>& state);
std::string state_name(const std::map<std::string, bool>& state);

// the start of each edge's energy window in a quiet scenario, ns
constexpr double quiet_start = 0.05;

// the arcs of one output through one input: one per side state that lets the input through
std::vector<Arc> arcs(const Cell& cell, const Output& output, const std::string& input);

// the timing of one input pulse at one load, as measured
struct Point {
    double delay_rise = 0;       // of the output, ns
    double delay_fall = 0;
    double transition_rise = 0;  // ns
    double transition_fall = 0;
    double energy_rise = 0;      // from VDD less the load's C V^2, with leakage, pJ
    double energy_fall = 0;
    double window_ns = 0;        // each edge's energy is taken over this time
    double input_rise_pf = 0;    // charge over swing on the input's rising edge
    double input_fall_pf = 0;
};

// each figure's greatest over the side states of one point, on its own
Point worst_of(const std::vector<Point>& states);

struct Transient {
    std::string title;
    std::string netlist;
    std::vector<std::string> ports;
    std::vector<Supply> supplies = {{"VDD", true}, {"VSS", false}};
    std::string cell;
    Arc arc;
    double slew_ns = 0;
    std::vector<double> loads_pf;
};

struct Timing {
    double start_ns = 0;   // the input's first edge starts here
    double ramp_ns = 0;    // rail to rail
    double step_ns = 0;
    std::vector<double> windows_ns;  // each edge has this long to settle, at each load
};

Timing timing(const Settings& settings, const Transient& transient);

std::string transient_deck(const Settings& settings, const Corner& corner, const Transient& transient);

// every value of every load, or an Error naming the log and line
std::vector<Point> parse_transient(const std::string& log, const std::string& log_name, const Settings& settings,
                                   const Corner& corner, const Transient& transient);

std::string leakage_deck(const Corner& corner, const std::string& netlist, const std::vector<std::string>& ports,
                         const std::vector<Supply>& supplies, const std::string& cell,
                         const std::vector<std::map<std::string, bool>>& states);

// the power drawn from the supply at the corner's voltage in each state, pW
std::vector<double> parse_leakage(const std::string& log, const std::string& log_name, const Corner& corner, size_t states);

// one "aslew INDEX NAME VALUE" line per value and point; a line that reports an error or a failed
// measure voids the run, except for a measure in optional, which may then print no value
std::map<std::pair<int, std::string>, double> read_values(const std::string& log, const std::string& log_name,
                                                          const std::set<std::string>& names, int count,
                                                          const std::set<std::string>& optional = {});

// the title, the kit's models, the netlist, the temperature and the supplies
std::string deck_header(const std::string& title, const Corner& corner, const std::string& netlist, const std::vector<Supply>& supplies);

// one voltage source for each supply port
std::string supply_sources(const Corner& corner, const std::vector<Supply>& supplies);

// the .spiceinit that each run folder holds
std::string spiceinit();

}
