#pragma once

#include <string>

namespace aslew {

// a number in printf's %g with that many significant digits
std::string significant(double value, int digits);

// a number in printf's %f with that many decimals
std::string fixed(double value, int decimals);

}
