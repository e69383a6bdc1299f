#include "geom/rules.hpp"

#include "util/error.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <fstream>

namespace aslew::geom {

Rules Rules::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path, 0, "cannot read the kit's rule table");
    nlohmann::json document;
    try {
        document = nlohmann::json::parse(in);
    } catch (const nlohmann::json::parse_error& e) {
        throw Error(path, 0, std::string("not JSON: ") + e.what());
    }
    const auto table = document.find("drc_rules");
    if (table == document.end() || !table->is_object()) throw Error(path, 0, "no drc_rules object");
    Rules rules;
    rules.path_ = path;
    for (auto it = table->begin(); it != table->end(); ++it) {
        if (it.value().is_number()) rules.values_[it.key()] = it.value().get<double>();
    }
    const auto grid = rules.values_.find("grid");
    if (grid == rules.values_.end() || !(grid->second > 0)) throw Error(path, 0, "no manufacturing grid");
    rules.grid_ = static_cast<Coord>(std::llround(grid->second * 1000.0));
    return rules;
}

double Rules::value(const std::string& name) const {
    const auto it = values_.find(name);
    if (it == values_.end()) throw Error(path_, 0, "no rule " + name + " in the kit's rule table");
    return it->second;
}

Coord Rules::nm(const std::string& name) const {
    return to_nm(value(name), grid_, "rule " + name);
}

Coord to_nm(double micrometres, Coord grid, const std::string& what) {
    const double nm = micrometres * 1000.0;
    const Coord rounded = static_cast<Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || rounded % grid != 0) {
        throw Error("", 0, what + " (" + std::to_string(micrometres) + " um) is off the " + std::to_string(grid) +
                               " nm grid");
    }
    return rounded;
}

}
