#pragma once

#include "char/function.hpp"

#include <string>
#include <vector>

namespace aslew::chr {

struct Output {
    std::string pin;
    Function function;
};

struct Cell {
    std::string name;
    std::string kind;  // "logic", "tap" or "decap"
    std::vector<std::string> inputs;
    std::vector<Output> outputs;
    int line = 0;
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
    std::vector<Cell> cells;
};

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

Settings load_settings(const std::string& path);

// the [[corner]] of that name in signoff's limits file
Corner load_corner(const std::string& path, const std::string& name);

// ngspice's section of the kit's cornerMOSlv.lib for a process corner
std::string model_section(const Corner& corner);

}
