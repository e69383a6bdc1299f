#include "geom/layers.hpp"

#include "util/error.hpp"

#include <fstream>
#include <regex>
#include <sstream>

namespace aslew::geom {

Layers Layers::load(const std::string& lyp_path) {
    std::ifstream in(lyp_path);
    if (!in) throw Error(lyp_path, 0, "cannot read the kit's layer properties");
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();

    Layers layers;
    layers.path_ = lyp_path;
    static const std::regex block(R"(<properties>([\s\S]*?)</properties>)");
    static const std::regex name(R"(<name>([^<]+)</name>)");
    static const std::regex source(R"(<source>\s*(\d+)/(\d+)[^<]*</source>)");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), block); it != std::sregex_iterator(); ++it) {
        const std::string body = (*it)[1].str();
        std::smatch n, s;
        if (!std::regex_search(body, n, name) || !std::regex_search(body, s, source)) continue;
        layers.layers_[n[1].str()] = Layer{std::stoi(s[1].str()), std::stoi(s[2].str())};
    }
    if (layers.layers_.empty()) throw Error(lyp_path, 0, "no layers found");
    return layers;
}

Layer Layers::get(const std::string& name) const {
    const auto it = layers_.find(name);
    if (it == layers_.end()) throw Error(path_, 0, "no layer " + name + " in the kit's layer properties");
    return it->second;
}

}
