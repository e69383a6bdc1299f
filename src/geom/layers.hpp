#pragma once

#include <map>
#include <string>

namespace aslew::geom {

struct Layer {
    int number = 0;
    int datatype = 0;
    bool operator<(const Layer& other) const {
        return number != other.number ? number < other.number : datatype < other.datatype;
    }
    bool operator==(const Layer& other) const { return number == other.number && datatype == other.datatype; }
};

// the kit's layer map, by the names of its KLayout layer properties (Activ.drawing, Metal1.pin, ...)
class Layers {
public:
    static Layers load(const std::string& lyp_path);
    Layer get(const std::string& name) const;

private:
    std::string path_;
    std::map<std::string, Layer> layers_;
};

}
