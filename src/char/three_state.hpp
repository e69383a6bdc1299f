#pragma once

#include "char/deck.hpp"
#include "char/library.hpp"
#include "char/runner.hpp"
#include "char/scenario.hpp"

#include <map>
#include <string>
#include <vector>

namespace aslew::chr {

// what one transient of an enable deck measures
enum class EnableEdge { enable, quiet_enable, disable };

struct EnableCase {
    std::map<std::string, bool> state;  // the data inputs
    EnableEdge edge = EnableEdge::enable;
    size_t load = 0;                    // into the grid's loads
};

// every run of one three-state cell, planned beside the other cells' runs and read after them
struct ThreeStatePlan {
    size_t cell = 0;
    Settings settings;  // on the cell's grid

    // through a data input with the output on, one run for each side state and input transition
    struct DataRun {
        size_t arc = 0;
        size_t slew = 0;
        size_t job = 0;
        Transient transient;
    };
    std::vector<DataRun> data;

    // the enable's edges, one deck for each input transition
    struct EnableRun {
        size_t slew = 0;
        size_t job = 0;
        std::vector<Scenario> scenarios;
        std::vector<EnableCase> cases;
    };
    std::vector<EnableRun> enable;

    // the disable delay of each data state at each input transition, in one deck
    size_t disable_job = 0;
    std::vector<std::map<std::string, bool>> disable_states;

    // the output's capacitance while it is off, in each data state
    size_t capacitance_job = 0;
    std::vector<Scenario> capacitance;

    // data edges while the output is off, one deck for each state of the other inputs
    struct QuietRun {
        std::string input;
        std::map<std::string, bool> side;
        size_t job = 0;
        std::vector<Scenario> scenarios;
    };
    std::vector<QuietRun> quiet;

    size_t leakage_job = 0;
    std::vector<std::map<std::string, bool>> leakage_states;
};

// the disable delay's deck: the output held by a source a tenth of the supply inside the rail that
// it is driven to, and the time after the enable's edge at which the source's current falls to a
// tenth of its value before the edge
std::string disable_deck(const Settings& settings, const Corner& corner, const Cell& cell, const std::string& netlist,
                         const std::vector<std::string>& ports, const std::vector<std::map<std::string, bool>>& states);

// each state's disable delay at each input transition, and the time in which the current falls from
// nine tenths to a tenth, ns, [state][slew]
struct Disable {
    std::vector<std::vector<double>> delays;
    std::vector<std::vector<double>> transitions;
};

Disable parse_disable(const std::string& log, const std::string& log_name, const Settings& settings, size_t states);

// each entry's greatest over the data states whose output has that level
Table greatest_at_level(const std::vector<Table>& by_state, const std::vector<bool>& levels, bool level, const std::string& what);

// plans the runs and adds the cell's arcs to the model, to be filled by read_three_state
ThreeStatePlan plan_three_state(const Settings& settings, const Corner& corner, size_t cell, const std::string& netlist,
                                const std::vector<std::string>& ports, const std::string& runs, std::vector<Job>& jobs,
                                CellModel& model);

void read_three_state(const Corner& corner, const ThreeStatePlan& plan, const std::vector<Outcome>& outcomes, CellModel& model);

}
