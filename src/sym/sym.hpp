#pragma once

#include <map>
#include <string>
#include <vector>

namespace aslew::sym {

struct Gate {
    std::string net;
    std::string length;  // expression, empty for the kit's minimum
    std::string width;   // expression, empty for the row's width
    bool cut = false;    // a break: no device in this column of the row
};

struct Row {
    int line = 0;
    bool pmos = false;
    std::string width;
    std::vector<std::string> diffusions;  // net names
    std::vector<bool> contacted;
    std::vector<Gate> gates;
};

struct Point {
    std::string x;  // cK, cK+, cK-, vK
    std::string y;  // tK, n, p
};

struct GateContact {
    int line = 0;
    std::string net;
    int column = 0;
    std::string track;  // tK
    std::string place;  // "", left, right or vK
};

struct PolyBar {
    int line = 0;
    std::string net;
    int from = 0;
    int to = 0;
    std::string track;
};

struct Wire {
    int line = 0;
    int metal = 1;
    std::string net;
    std::vector<Point> points;
};

struct Via {
    int line = 0;
    std::string net;
    Point at;
    bool horizontal = false;  // the Metal2 landing lies along a horizontal wire
};

struct Pin {
    int line = 0;
    std::string net;
    bool vertical = true;
    std::string across;  // the track the pin sits on
    std::string from;    // first crossing track
    std::string to;      // last crossing track
};

struct Tap {
    int line = 0;
    std::string net;    // VSS for a ptap, VDD for an ntap
    std::string track;  // tK, the height of its contacts
};

struct Port {
    std::string name;
    std::string direction;  // INPUT, OUTPUT
    int line = 0;
};

struct Source {
    std::string path;
    std::string cell;
    int pitches = 0;
    std::string shift = "0";
    std::map<std::string, double> parameters;  // nm, after overrides
    std::vector<Port> ports;
    std::vector<std::string> internal_nets;
    std::vector<Row> rows;
    std::vector<GateContact> contacts;
    std::vector<PolyBar> bars;
    std::vector<Wire> wires;
    std::vector<Via> vias;
    std::vector<Pin> pins;
    std::vector<Tap> taps;
    std::map<std::string, int> lines;  // first line of each keyword, for messages
};

// overrides: name=value pairs from the command line, each naming a declared parameter
Source parse(const std::string& path, const std::map<std::string, double>& overrides,
             const std::map<std::string, double>& predefined);

// evaluates + - * / ( ) over numbers and parameters
double evaluate(const std::string& expression, const std::map<std::string, double>& parameters,
                const std::string& file, int line);

}
