#include "spec/spec.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <toml++/toml.hpp>

#include <cmath>
#include <cstdlib>
#include <map>

namespace aslew::spec {

const std::vector<Range>& ranges() {
    static const std::vector<Range> table = {
        {"template.pad_pitch", 20.0, 200.0, false},
        {"template.slices_per_pad", 1, 256, true},
        {"template.slice_pitch", 0.48, 20.0, false},
        {"template.slice_height", 1.0, 20.0, false},
        {"template.rail_width", 0.16, 2.0, false},
        {"template.nwell_bottom", 0.5, 10.0, false},
        {"template.nwell_top", 1.0, 20.0, false},
        {"template.nwell_side_overhang", 0.0, 2.0, false},
        {"template.psd_bottom", 0.5, 10.0, false},
        {"template.psd_top", 1.0, 20.0, false},
        {"template.psd_tap_half_height", 0.05, 1.0, false},
        {"template.tap_half_height", 0.05, 1.0, false},
        {"template.tap_distance", 1.0, 200.0, false},
        {"template.tap_row_end", 0.0, 100.0, false},
        {"template.vertical_track_pitch", 0.2, 5.0, false},
        {"template.vertical_track_offset", 0.0, 5.0, false},
        {"template.horizontal_track_pitch", 0.2, 5.0, false},
        {"template.horizontal_track_offset", 0.0, 5.0, false},
        {"template.guard_ring_space", 0.1, 10.0, false},
        {"template.vssd_strap_centre", 0.0, 20.0, false},
        {"template.vddd_strap_centre", 0.0, 20.0, false},
        {"template.driver_strap_width", 0.2, 5.0, false},
        {"driver.beta", 0.5, 5.0, false},
        {"segment.unit_width", 0.3, 20.0, false},
        {"segment.weights", 2, 64, true},
        {"segment.pad_strap_width", 1.0, 40.0, false},
        {"segment.vddd_decoupling_pf", 0.0, 10000.0, false},
        {"segment.vdd_decoupling_pf", 0.0, 10000.0, false},
        {"load.bond_inductance_nh", 0.0, 20.0, false},
        {"load.bond_resistance_ohm", 0.0, 10.0, false},
        {"load.board_capacitance_pf", 0.0, 100.0, false},
        {"load.data_rate_mbps", 1.0, 10000.0, false},
    };
    return table;
}

const std::vector<std::string>& supported_kits() {
    static const std::vector<std::string> kits = {"ihp-sg13g2"};
    return kits;
}

std::string expand(const std::string& text, const std::string& file, int line) {
    std::string out;
    for (size_t i = 0; i < text.size();) {
        if (text[i] != '$') {
            out += text[i++];
            continue;
        }
        size_t j = i + 1;
        while (j < text.size() && (std::isalnum(static_cast<unsigned char>(text[j])) || text[j] == '_')) ++j;
        const std::string name = text.substr(i + 1, j - i - 1);
        if (name.empty()) throw Error(file, line, "a lone '$' in \"" + text + "\"");
        const char* value = std::getenv(name.c_str());
        if (!value || !*value) throw Error(file, line, "$" + name + " is not set, needed by \"" + text + "\"");
        out += value;
        i = j;
    }
    return out;
}

namespace {

int line_of(const toml::node& node) {
    return static_cast<int>(node.source().begin.line);
}

class Reader {
public:
    Reader(const std::string& path, const toml::table& root) : path_(path), root_(root) {}

    const toml::table& table(const std::string& name) {
        const toml::node* node = root_.get(name);
        if (!node) throw Error(path_, 0, "missing table [" + name + "]");
        const toml::table* t = node->as_table();
        if (!t) throw Error(path_, line_of(*node), "[" + name + "] must be a table");
        tables_[name] = t;
        return *t;
    }

    std::string text(const std::string& table_name, const std::string& key) {
        const toml::node& node = get(table_name, key);
        const auto* s = node.as_string();
        if (!s) throw Error(path_, line_of(node), table_name + "." + key + " must be a string");
        return s->get();
    }

    int line(const std::string& table_name, const std::string& key) {
        return line_of(get(table_name, key));
    }

    double number(const std::string& table_name, const std::string& key) {
        return value(get(table_name, key), table_name + "." + key);
    }

    // an array of numbers, each in the range of table.range_key
    std::vector<double> numbers(const std::string& table_name, const std::string& key, const std::string& range_key) {
        const toml::node& node = get(table_name, key);
        const auto* array = node.as_array();
        if (!array || array->empty()) {
            throw Error(path_, line_of(node), table_name + "." + key + " must be an array of numbers");
        }
        std::vector<double> out;
        for (const toml::node& item : *array) out.push_back(value(item, table_name + "." + range_key));
        return out;
    }

    double value(const toml::node& node, const std::string& full) {
        double value = 0;
        if (const auto* f = node.as_floating_point()) value = f->get();
        else if (const auto* i = node.as_integer()) value = static_cast<double>(i->get());
        else throw Error(path_, line_of(node), full + " must be a number");
        for (const Range& r : ranges()) {
            if (r.key != full) continue;
            if (r.integer && !node.is_integer()) throw Error(path_, line_of(node), full + " must be an integer");
            if (!(value >= r.min && value <= r.max)) {
                throw Error(path_, line_of(node), full + " = " + format(value) + " is outside " + format(r.min) +
                                                      " to " + format(r.max));
            }
            return value;
        }
        throw Error(path_, line_of(node), full + " has no range in the program");
    }

    // every key that was not read is unknown
    void refuse_unknown() {
        for (auto&& [key, node] : root_) {
            const std::string name(key.str());
            if (!tables_.count(name)) throw Error(path_, line_of(node), "unknown table [" + name + "]");
        }
        for (auto&& [name, t] : tables_) {
            for (auto&& [key, node] : *t) {
                const std::string full = name + "." + std::string(key.str());
                if (!lines_.count(full)) throw Error(path_, line_of(node), "unknown key " + full);
            }
        }
    }

    const std::string& path() const { return path_; }
    const std::map<std::string, int>& lines() const { return lines_; }

private:
    const toml::node& get(const std::string& table_name, const std::string& key) {
        const toml::table& t = *tables_.at(table_name);
        const toml::node* node = t.get(key);
        if (!node) {
            throw Error(path_, static_cast<int>(t.source().begin.line),
                        "missing key " + key + " in [" + table_name + "]");
        }
        lines_[table_name + "." + key] = line_of(*node);
        return *node;
    }

    static std::string format(double value) { return significant(value, 12); }

    std::string path_;
    const toml::table& root_;
    std::map<std::string, const toml::table*> tables_;
    std::map<std::string, int> lines_;
};

void check_close(const std::string& path, int line, const std::string& what, double a, double b) {
    if (std::fabs(a - b) > 1e-9 * std::max(1.0, std::fabs(b))) throw Error(path, line, what);
}

}

int line(const Spec& spec, const std::string& key) {
    const auto it = spec.lines.find(key);
    return it == spec.lines.end() ? 0 : it->second;
}

Spec load(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        const int line = static_cast<int>(e.source().begin.line);
        throw Error(path, line, std::string(e.description()));
    }

    Reader r(path, root);
    Spec spec;
    spec.path = path;

    r.table("kit");
    spec.kit.name = r.text("kit", "name");
    bool known = false;
    for (const auto& k : supported_kits()) known = known || k == spec.kit.name;
    if (!known) throw Error(path, r.line("kit", "name"), "unknown kit \"" + spec.kit.name + "\"");
    spec.kit.rules = expand(r.text("kit", "rules"), path, r.line("kit", "rules"));
    spec.kit.layers = expand(r.text("kit", "layers"), path, r.line("kit", "layers"));
    spec.kit.pad_lef = expand(r.text("kit", "pad_lef"), path, r.line("kit", "pad_lef"));
    spec.kit.pad_cell = r.text("kit", "pad_cell");

    r.table("template");
    Template& t = spec.slice;
    t.pad_pitch = r.number("template", "pad_pitch");
    t.slices_per_pad = static_cast<int>(r.number("template", "slices_per_pad"));
    t.slice_pitch = r.number("template", "slice_pitch");
    t.slice_height = r.number("template", "slice_height");
    t.rail_width = r.number("template", "rail_width");
    t.nwell_bottom = r.number("template", "nwell_bottom");
    t.nwell_top = r.number("template", "nwell_top");
    t.nwell_side_overhang = r.number("template", "nwell_side_overhang");
    t.psd_bottom = r.number("template", "psd_bottom");
    t.psd_top = r.number("template", "psd_top");
    t.psd_tap_half_height = r.number("template", "psd_tap_half_height");
    t.tap_half_height = r.number("template", "tap_half_height");
    t.site = r.text("template", "site");
    t.tap_distance = r.number("template", "tap_distance");
    t.tap_row_end = r.number("template", "tap_row_end");
    t.tap_rule = r.text("template", "tap_rule");
    t.vertical_track_pitch = r.number("template", "vertical_track_pitch");
    t.vertical_track_offset = r.number("template", "vertical_track_offset");
    t.horizontal_track_pitch = r.number("template", "horizontal_track_pitch");
    t.horizontal_track_offset = r.number("template", "horizontal_track_offset");
    t.driver_well_keepout_rule = r.text("template", "driver_well_keepout_rule");
    t.guard_ring_space = r.number("template", "guard_ring_space");
    t.guard_ring_space_rule = r.text("template", "guard_ring_space_rule");
    t.vssd_strap_centre = r.number("template", "vssd_strap_centre");
    t.vddd_strap_centre = r.number("template", "vddd_strap_centre");
    t.driver_strap_width = r.number("template", "driver_strap_width");

    r.table("driver");
    spec.driver.beta = r.number("driver", "beta");

    r.table("segment");
    Segment& g = spec.segment;
    g.unit_width = r.number("segment", "unit_width");
    for (double w : r.numbers("segment", "weights", "weights")) {
        // each weight splits into mirrored pairs of fingers
        if (static_cast<int>(w) % 2 != 0) throw Error(path, r.line("segment", "weights"), "segment.weights must be even");
        g.weights.push_back(static_cast<int>(w));
    }
    g.pad_strap_width = r.number("segment", "pad_strap_width");
    g.vddd_decoupling_pf = r.number("segment", "vddd_decoupling_pf");
    g.vdd_decoupling_pf = r.number("segment", "vdd_decoupling_pf");

    r.table("load");
    spec.load.bond_inductance_nh = r.number("load", "bond_inductance_nh");
    spec.load.bond_resistance_ohm = r.number("load", "bond_resistance_ohm");
    spec.load.board_capacitance_pf = r.number("load", "board_capacitance_pf");
    spec.load.data_rate_mbps = r.number("load", "data_rate_mbps");

    r.refuse_unknown();
    spec.lines = r.lines();

    // relations between the numbers
    check_close(path, r.line("template", "slice_pitch"), "pad_pitch must equal slices_per_pad times slice_pitch",
                t.slices_per_pad * t.slice_pitch, t.pad_pitch);
    if (t.nwell_top <= t.slice_height) {
        throw Error(path, r.line("template", "nwell_top"), "nwell_top must lie above slice_height");
    }
    if (t.nwell_bottom >= t.slice_height || t.psd_bottom >= t.psd_top || t.psd_top >= t.slice_height) {
        throw Error(path, r.line("template", "psd_top"), "wells and implants must lie inside the slice");
    }
    const double half_strap = t.driver_strap_width / 2;
    for (const char* key : {"vssd_strap_centre", "vddd_strap_centre"}) {
        const double c = std::string(key) == "vssd_strap_centre" ? t.vssd_strap_centre : t.vddd_strap_centre;
        if (c - half_strap < 0 || c + half_strap > t.slice_height) {
            throw Error(path, r.line("template", key), std::string("template.") + key + " puts the strap outside the slice");
        }
    }
    if (std::fabs(t.vddd_strap_centre - t.vssd_strap_centre) < t.driver_strap_width) {
        throw Error(path, r.line("template", "vddd_strap_centre"), "the driver straps overlap");
    }
    return spec;
}

}
