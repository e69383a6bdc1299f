#pragma once

#include "sym/compile.hpp"

#include <string>
#include <utility>

namespace aslew::lef {

std::string macro(const sym::Slice& slice, const std::string& site, int database_units);
std::string site(const std::string& name, int width, int height, int database_units);

// the width and height of a macro in a LEF file, in micrometres
std::pair<double, double> macro_size(const std::string& path, const std::string& macro);

}
