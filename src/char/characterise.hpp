#pragma once

#include "char/deck.hpp"
#include "char/library.hpp"

#include <map>
#include <string>
#include <vector>

namespace aslew::chr {

struct Request {
    std::string settings = "cells/char.toml";
    std::string limits = "signoff/aslew.toml";      // with the files it includes
    std::string corner;
    std::string extracted = "build/extracted";  // CELL.spice
    std::vector<std::string> lef = {"build/slices", "build/blocks"};  // folders of CELL.lef, the first that has it
    std::string runs = "build/char";            // one folder per ngspice run below CORNER/
    std::string liberty;                        // the file to write
    std::string verilog;                        // a folder for CELL.v, or empty
    int jobs = 1;
    std::string command;                        // as the header names it
};

// how many outputs an edge of the input switches, with the other inputs at side
size_t switching_outputs(const Cell& cell, const std::string& input, const std::map<std::string, bool>& side);

// An edge that switches several outputs draws its energy once. Each output's run holds the whole
// energy at its own load, so each keeps the part above the smallest load and its share of the rest.
void share_energy(std::vector<Point>& points, const std::vector<double>& loads_pf, size_t outputs);

// runs every deck of the corner and writes the Liberty file, and the Verilog models if asked
Library characterise(const Request& request);

}
