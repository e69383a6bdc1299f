#pragma once

#include <cstdint>
#include <map>
#include <string>

namespace aslew::geom {

using Coord = std::int64_t;  // nm

// the kit's DRC rule table, values by the names the kit's deck reports (Act_b, NW_b1, ...)
class Rules {
public:
    static Rules load(const std::string& path);

    // a length rule in nm; throws when the rule is missing or not a length on the grid
    Coord nm(const std::string& name) const;
    double value(const std::string& name) const;
    Coord grid() const { return grid_; }
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, double> values_;
    Coord grid_ = 0;
};

// micrometres to nm, refusing values off the manufacturing grid
Coord to_nm(double micrometres, Coord grid, const std::string& what);

}
