#pragma once

#include "sym/compile.hpp"

#include <string>

namespace aslew::lef {

std::string macro(const sym::Slice& slice, const std::string& site, int database_units);
std::string site(const std::string& name, int width, int height, int database_units);

// the width of a macro in a LEF file, in micrometres
double macro_width(const std::string& path, const std::string& macro);

}
