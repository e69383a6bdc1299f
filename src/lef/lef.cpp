#include "lef/lef.hpp"

#include "util/error.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <vector>

namespace aslew::lef {

namespace {

std::string um(long nm, int database_units) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", static_cast<double>(nm) / database_units);
    std::string s = buffer;
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s;
}

std::string area(long long nm2, int database_units) {
    char buffer[32];
    const double per_um2 = static_cast<double>(database_units) * database_units;
    std::snprintf(buffer, sizeof buffer, "%.6f", static_cast<double>(nm2) / per_um2);
    std::string s = buffer;
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s;
}

void header(std::ostringstream& out) {
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
}

void rects(std::ostringstream& out, const geom::Region& region, int database_units) {
    for (const geom::Rect& r : geom::rectangles(region)) {
        out << "        RECT " << um(boost::polygon::xl(r), database_units) << " "
            << um(boost::polygon::yl(r), database_units) << " " << um(boost::polygon::xh(r), database_units) << " "
            << um(boost::polygon::yh(r), database_units) << " ;\n";
    }
}

const char* lef_layer(const std::string& layer) {
    if (layer == "Metal1.drawing") return "Metal1";
    if (layer == "Metal2.drawing") return "Metal2";
    if (layer == "Metal3.drawing") return "Metal3";
    if (layer == "Metal4.drawing") return "Metal4";
    return nullptr;
}

}

std::string site(const std::string& name, int width, int height, int database_units) {
    std::ostringstream out;
    header(out);
    out << "SITE " << name << "\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE " << um(width, database_units) << " BY "
        << um(height, database_units) << " ;\nEND " << name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string macro(const sym::Slice& slice, const std::string& site_name, int database_units) {
    std::ostringstream out;
    header(out);
    out << "MACRO " << slice.name << "\n  CLASS " << slice.lef_class << " ;\n  ORIGIN 0 0 ;\n  FOREIGN " << slice.name << " 0 0 ;\n"
        << "  SIZE " << um(slice.width, database_units) << " BY " << um(slice.height, database_units) << " ;\n"
        << "  SYMMETRY X Y ;\n";
    if (slice.lef_class != "BLOCK") out << "  SITE " << site_name << " ;\n";
    for (const sym::PortView& port : slice.ports) {
        out << "  PIN " << port.name << "\n    DIRECTION " << port.direction << " ;\n    USE " << port.use << " ;\n";
        if (port.use != "SIGNAL" && slice.lef_class != "BLOCK") out << "    SHAPE ABUTMENT ;\n";
        // as in the kit's cell LEF, a figure for each layer that the pin's shapes are on
        std::vector<const char*> port_layers;
        for (const auto& [layer, by_net] : slice.nets) {
            const char* name = lef_layer(layer);
            if (name && by_net.count(port.name)) port_layers.push_back(name);
        }
        if (port.use == "SIGNAL") {
            if (port.diffusion_area > 0) {
                for (const char* name : port_layers) {
                    out << "    ANTENNADIFFAREA " << area(port.diffusion_area, database_units) << " LAYER " << name << " ;\n";
                }
            }
            if (port.direction == "INPUT") {
                out << "    ANTENNAMODEL OXIDE1 ;\n";
                for (const char* name : port_layers) {
                    out << "      ANTENNAGATEAREA " << area(port.gate_area, database_units) << " LAYER " << name << " ;\n";
                }
            }
        }
        out << "    PORT\n";
        for (const auto& [layer, by_net] : slice.nets) {
            const char* name = lef_layer(layer);
            const auto it = by_net.find(port.name);
            if (!name || it == by_net.end()) continue;
            out << "      LAYER " << name << " ;\n";
            rects(out, it->second, database_units);
        }
        out << "    END\n  END " << port.name << "\n";
    }
    std::ostringstream obstructions;
    for (const auto& [layer, by_net] : slice.nets) {
        const char* name = lef_layer(layer);
        if (!name) continue;
        geom::Region inner;
        for (const auto& [net, region] : by_net) {
            bool is_port = false;
            for (const sym::PortView& port : slice.ports) is_port = is_port || port.name == net;
            if (!is_port) {
                using namespace boost::polygon::operators;
                inner += region;
            }
        }
        if (inner.empty()) continue;
        obstructions << "    LAYER " << name << " ;\n";
        rects(obstructions, inner, database_units);
    }
    if (!obstructions.str().empty()) out << "  OBS\n" << obstructions.str() << "  END\n";
    out << "END " << slice.name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::pair<double, double> macro_size(const std::string& path, const std::string& macro_name) {
    std::ifstream in(path);
    if (!in) throw Error(path, 0, "cannot read the LEF");
    std::string text;
    int line = 0;
    bool inside = false;
    int macro_line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::istringstream words(text);
        std::string first;
        if (!(words >> first)) continue;
        if (first == "MACRO") {
            std::string name;
            words >> name;
            inside = name == macro_name;
            if (inside) macro_line = line;
        } else if (inside && first == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0) {
                throw Error(path, line, "cannot read SIZE of " + macro_name);
            }
            return {width, height};
        } else if (inside && first == "END") {
            std::string name;
            words >> name;
            if (name == macro_name) throw Error(path, macro_line, "macro " + macro_name + " has no SIZE");
        }
    }
    throw Error(path, 0, "no macro " + macro_name);
}

}
