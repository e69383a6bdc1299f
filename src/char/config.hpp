#pragma once

#include "char/function.hpp"

#include <map>
#include <string>
#include <vector>

namespace aslew::chr {

struct Output {
    std::string pin;
    Function function;
    std::string enable{};     // the pin that turns a three-state output on and off, or empty
    bool enable_high = true;  // the output is driven while the enable pin is high
};

// a supply port, held at the corner's supply or at 0
struct Supply {
    std::string port;
    bool high = false;
};

// an edge-triggered flip-flop whose outputs are IQ or IQN, with an optional asynchronous clear
struct Flop {
    std::string next_state;  // an input pin
    std::string clock;
    bool falling = false;    // clocked on the clock's falling edge
    std::string clear;       // a pin, or empty
    bool clear_low = true;   // the clear acts while its pin is low
};

struct Cell {
    std::string name;
    std::string kind;  // "logic", "tap" or "decap"
    std::vector<std::string> inputs;
    std::vector<Output> outputs;
    bool sequential = false;
    Flop flop;
    std::vector<Supply> supplies = {{"VDD", true}, {"VSS", false}};
    std::string grid;  // a table of [grids], or empty for [grid] and [reference]
    int line = 0;

    bool three_state() const;
};

// a cell's own input transitions and loads, with the settling time of its edges and its reference point
struct Grid {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
    double settle_ns = 0;
    double settle_ns_per_pf = 0;
    double reference_slew_ns = 0;
    double reference_load_pf = 0;
    double window_steps = 0;  // the least number of time steps in each edge's window, or 0
};

// setup, hold, recovery, removal and pulse widths, each searched by bisection
struct Constraints {
    std::vector<double> slews_ns;  // points of the grid's input transitions
    double lowest_ns = 0;          // the search window of offsets between two edges
    double highest_ns = 0;
    double resolution_ns = 0;
    double push_out_pct = 0;       // how much later than with an ample margin the output may cross
};

struct Settings {
    std::string path;
    double delay_threshold = 0;  // percent of the supply
    double slew_lower = 0;
    double slew_upper = 0;
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
    double reference_slew_ns = 0;
    double reference_load_pf = 0;
    double settle_ns = 0;
    double settle_ns_per_pf = 0;
    double settled_pct = 0;
    // With window_steps, the largest time step is each edge's window over it, and not less than
    // 5 ps. Without it, the largest step is 5 ps, which a large load's long window does not need.
    double window_steps = 0;
    Constraints constraints;
    std::map<std::string, Grid> grids;
    std::vector<Cell> cells;
};

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

Settings load_settings(const std::string& path);

// the settings with a table of [grids] in place of [grid] and [reference]; an empty name keeps them
Settings on_grid(const Settings& settings, const std::string& grid);

// the ngspice source of the supply held at the corner's voltage
std::string supply_source(const std::vector<Supply>& supplies);

// the ngspice source of a supply port
std::string source_of(const std::string& port);

// the [[corner]] of that name with a process, in signoff's configuration or a file that it includes
Corner load_corner(const std::string& path, const std::string& name);

// ngspice's section of the kit's cornerMOSlv.lib for a process corner
std::string model_section(const Corner& corner);

}
