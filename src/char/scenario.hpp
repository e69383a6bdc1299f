#pragma once

#include "char/config.hpp"

#include <string>
#include <vector>

namespace aslew::chr {

// an input edge, placed by its delay-threshold crossing
struct Edge {
    double time_ns = 0;
    bool rising = true;
    double slew_ns = 0;
};

struct Wave {
    std::string pin;
    bool initial = false;
    std::vector<Edge> edges;
};

// the integral of a source's current, or its mean when average is set
struct Integral {
    std::string source;  // "vvdd", or vpin_PIN
    double from_ns = 0;
    double to_ns = 0;
    bool average = false;
};

// a conductance that holds a pin at a rail from the start until release_ns, then lets go
struct Pull {
    std::string pin;
    bool high = false;
    double release_ns = 0;
};

// one transient of a cell: every input's waveform, one loaded output and what to measure
struct Scenario {
    std::vector<Wave> waves;
    std::string output;
    double load_pf = 0;
    std::vector<std::string> also_loaded;  // other outputs with the same load
    bool watch = true;           // measure the output's first crossing after watch_from_ns
    double watch_from_ns = 0;
    bool watch_rising = true;
    double stop_ns = 0;
    double max_step_ns = 0.005;  // ngspice's largest time step
    std::vector<Integral> integrals;
    std::vector<Pull> pulls;
};

struct Observation {
    bool crossed = false;
    double cross_ns = 0;      // when the output crossed the delay threshold
    bool has_slew = false;
    double slew_ns = 0;
    double final_v = 0;       // the output at the end
    std::vector<double> integrals;  // coulomb, or ampere for an average
};

// the sources' PWL points for one wave; edges must follow each other without overlap
std::string pwl(const Wave& wave, double vdd, double slew_lower, double slew_upper);

// a deck that runs the scenarios one after another; all load the same output
std::string scenario_deck(const Settings& settings, const Corner& corner, const std::string& netlist,
                          const std::vector<std::string>& ports, const std::vector<Supply>& supplies, const std::string& cell,
                          const std::string& title, const std::vector<Scenario>& scenarios);

// the crossing and transition may fail to measure, which means the output did not cross;
// any other failure is an Error naming the log
std::vector<Observation> parse_scenarios(const std::string& log, const std::string& log_name,
                                         const std::vector<Scenario>& scenarios);

}
