#pragma once

#include "char/library.hpp"

#include <string>

namespace aslew::chr {

struct Request {
    std::string settings = "cells/char.toml";
    std::string limits = "signoff/aslew.limits.toml";
    std::string corner;
    std::string extracted = "build/extracted";  // CELL.spice
    std::string lef = "build/slices";           // CELL.lef
    std::string runs = "build/char";            // one folder per ngspice run below CORNER/
    std::string liberty;                        // the file to write
    std::string verilog;                        // a folder for CELL.v, or empty
    int jobs = 1;
    std::string command;                        // as the header names it
};

// runs every deck of the corner and writes the Liberty file, and the Verilog models if asked
Library characterise(const Request& request);

}
