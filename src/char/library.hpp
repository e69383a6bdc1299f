#pragma once

#include "char/config.hpp"

#include <string>
#include <vector>

namespace aslew::chr {

using Table = std::vector<std::vector<double>>;  // [input slew][load]

// an empty table is one the arc does not have, such as the rise of a clear
struct ArcTables {
    std::string input;
    std::string output;
    bool positive = true;
    std::string type = "combinational";  // or falling_edge, rising_edge, clear, preset
    std::string sense;                   // Liberty's timing_sense, when not given by positive
    Table cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power;
};

// a setup, hold, recovery or removal table over [constrained transition][related transition], or a
// pulse width over the constrained transition alone, in the table's first column
struct ConstraintTables {
    std::string pin;
    std::string related;
    std::string type;  // Liberty's timing_type
    Table rise, fall;
};

// the energy of an input pin's edges in one state, over the grid's input transitions, pJ: edges
// that move no output, and the share of a clock or clear edge that the output tables leave out
struct InputPower {
    std::string when;
    std::vector<double> rise, fall;
};

struct PinModel {
    std::string name;
    bool input = true;
    std::string function;  // Liberty syntax, outputs only
    std::string verilog;   // the same in Verilog
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    std::vector<InputPower> power;  // inputs only
    std::string three_state{};      // Liberty's condition that turns the output off, or empty
    std::string enable{};           // the pin of that condition
    bool enable_high = true;        // the output is driven while that pin is high
};

struct Leakage {
    std::string when;
    double power = 0;  // pW
};

struct CellModel {
    std::string name;
    std::string kind;
    std::string grid;  // a table of [grids], or empty
    double area = 0;
    std::vector<std::string> ports;  // signal ports in the netlist's order
    std::vector<Supply> supplies = {{"VDD", true}, {"VSS", false}};  // in the netlist's order
    std::vector<PinModel> pins;
    std::vector<ArcTables> arcs;
    std::vector<ConstraintTables> constraints;
    std::vector<Leakage> leakage;
    bool sequential = false;
    Flop flop;
};

struct Library {
    std::string name;
    Corner corner;
    Settings settings;
    std::string command;
    std::vector<CellModel> cells;
};

// the position of a value on a grid axis, or an Error
size_t index_of(const std::vector<double>& axis, double value);

// the mean of the values; an empty list is an error
double mean(const std::vector<double>& values);

std::string liberty(const Library& library);

}
