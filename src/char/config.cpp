#include "char/config.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <set>

namespace aslew::chr {

namespace {

int line_of(const toml::node& node) { return static_cast<int>(node.source().begin.line); }

toml::table parse(const std::string& path) {
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw Error(path, static_cast<int>(e.source().begin.line), std::string(e.description()));
    }
}

class Table {
public:
    Table(const std::string& path, const toml::table& table, std::string name)
        : path_(path), table_(table), name_(std::move(name)) {}

    const toml::node& get(const std::string& key) {
        const toml::node* node = table_.get(key);
        if (!node) throw Error(path_, line_of(table_), "missing key " + key + " in [" + name_ + "]");
        read_.insert(key);
        return *node;
    }

    bool has(const std::string& key) const { return table_.contains(key); }

    double number(const std::string& key, double min, double max) {
        const toml::node& node = get(key);
        double value = 0;
        if (const auto* f = node.as_floating_point()) value = f->get();
        else if (const auto* i = node.as_integer()) value = static_cast<double>(i->get());
        else throw Error(path_, line_of(node), name_ + "." + key + " must be a number");
        if (!(value >= min && value <= max)) {
            throw Error(path_, line_of(node), name_ + "." + key + " = " + significant(value, 12) + " is outside " +
                                                  significant(min, 12) + " to " + significant(max, 12));
        }
        return value;
    }

    std::string text(const std::string& key) {
        const toml::node& node = get(key);
        const auto* s = node.as_string();
        if (!s) throw Error(path_, line_of(node), name_ + "." + key + " must be a string");
        return s->get();
    }

    // a list of numbers that rises strictly
    std::vector<double> axis(const std::string& key, double min, double max) {
        const toml::node& node = get(key);
        const auto* array = node.as_array();
        if (!array || array->size() < 2) throw Error(path_, line_of(node), name_ + "." + key + " must list two numbers or more");
        std::vector<double> values;
        for (const toml::node& item : *array) {
            double value = 0;
            if (const auto* f = item.as_floating_point()) value = f->get();
            else if (const auto* i = item.as_integer()) value = static_cast<double>(i->get());
            else throw Error(path_, line_of(item), name_ + "." + key + " holds something that is not a number");
            if (!(value >= min && value <= max)) {
                throw Error(path_, line_of(item), name_ + "." + key + " holds " + significant(value, 12) + ", outside " +
                                                      significant(min, 12) + " to " + significant(max, 12));
            }
            if (!values.empty() && value <= values.back()) {
                throw Error(path_, line_of(item), name_ + "." + key + " must rise strictly");
            }
            values.push_back(value);
        }
        return values;
    }

    void refuse_unknown() const {
        for (auto&& [key, node] : table_) {
            if (!read_.count(std::string(key.str()))) {
                throw Error(path_, line_of(node), "unknown key " + std::string(key.str()) + " in [" + name_ + "]");
            }
        }
    }

private:
    const std::string& path_;
    const toml::table& table_;
    std::string name_;
    std::set<std::string> read_;
};

const toml::table& sub(const std::string& path, const toml::table& root, const std::string& name) {
    const toml::node* node = root.get(name);
    if (!node) throw Error(path, 0, "missing table [" + name + "]");
    const toml::table* table = node->as_table();
    if (!table) throw Error(path, line_of(*node), "[" + name + "] must be a table");
    return *table;
}

bool on_axis(const std::vector<double>& axis, double value) {
    for (double a : axis) if (std::abs(a - value) <= 1e-9 * std::max(1.0, std::abs(a))) return true;
    return false;
}

bool is_name(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
    for (char c : text) if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

// a single pin, or a single pin inverted
std::pair<std::string, bool> pin_and_sense(const std::string& path, int line, const Cell& cell, const std::string& what,
                                           const std::string& text) {
    const bool inverted = !text.empty() && text[0] == '!';
    const std::string pin = inverted ? text.substr(1) : text;
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end()) {
        throw Error(path, line, "cell " + cell.name + ": flop " + what + " \"" + text +
                                    "\" must be one input pin, inverted or not, which aslew char handles");
    }
    return {pin, !inverted};
}

void read_flop(const std::string& path, const toml::node& node, Cell& cell) {
    const auto* table = node.as_table();
    if (!table) throw Error(path, line_of(node), "cell " + cell.name + ": flop must be a table");
    Table t(path, *table, "cell.flop");
    const int line = line_of(node);
    const auto [data, data_true] = pin_and_sense(path, line, cell, "next_state", t.text("next_state"));
    if (!data_true) throw Error(path, line, "cell " + cell.name + ": an inverted next_state is not handled");
    const auto [clock, rising] = pin_and_sense(path, line, cell, "clocked_on", t.text("clocked_on"));
    cell.flop.next_state = data;
    cell.flop.clock = clock;
    cell.flop.falling = !rising;
    if (t.has("clear")) {
        const auto [clear, high] = pin_and_sense(path, line, cell, "clear", t.text("clear"));
        cell.flop.clear = clear;
        cell.flop.clear_low = !high;
    }
    std::set<std::string> used = {data, clock};
    if (!cell.flop.clear.empty()) used.insert(cell.flop.clear);
    if (used.size() != cell.inputs.size() || used.size() != (cell.flop.clear.empty() ? 2u : 3u)) {
        throw Error(path, line, "cell " + cell.name + ": a flop's inputs must be its data, clock and clear, each once");
    }
    t.refuse_unknown();
    cell.sequential = true;
}

// the condition that turns each three-state output off, one input pin inverted or not
void read_three_state(const std::string& path, const toml::node& node, Cell& cell) {
    const auto* table = node.as_table();
    if (!table || table->empty()) {
        throw Error(path, line_of(node), "cell " + cell.name + ": three_state must map an output to the condition that turns it off");
    }
    for (auto&& [key, value] : *table) {
        const std::string pin(key.str());
        const auto output = std::find_if(cell.outputs.begin(), cell.outputs.end(), [&](const Output& o) { return o.pin == pin; });
        if (output == cell.outputs.end()) {
            throw Error(path, line_of(value), "cell " + cell.name + ": three_state names " + pin + ", which is not an output");
        }
        const auto* text = value.as_string();
        if (!text) throw Error(path, line_of(value), "cell " + cell.name + ": three_state of " + pin + " must be a string");
        const Function condition = Function::parse(text->get(), path, line_of(value));
        const std::set<std::string> pins = condition.pins();
        if (pins.size() != 1 || std::find(cell.inputs.begin(), cell.inputs.end(), *pins.begin()) == cell.inputs.end()) {
            throw Error(path, line_of(value), "cell " + cell.name + ": three_state of " + pin + " \"" + text->get() +
                                                  "\" must be one input pin, inverted or not, which aslew char handles");
        }
        const std::string enable = *pins.begin();
        const bool off_while_high = condition.evaluate({{enable, true}});
        if (off_while_high == condition.evaluate({{enable, false}})) {
            throw Error(path, line_of(value), "cell " + cell.name + ": three_state of " + pin + " \"" + text->get() +
                                                  "\" does not depend on " + enable);
        }
        if (output->function.pins().count(enable)) {
            throw Error(path, line_of(value), "cell " + cell.name + ": the function of " + pin + " uses its enable pin " + enable);
        }
        output->enable = enable;
        output->enable_high = !off_while_high;
    }
    if (cell.outputs.size() != 1) {
        throw Error(path, line_of(node), "cell " + cell.name + ": a three-state cell must have one output, which aslew char handles");
    }
}

// supply ports, each at "vdd" or "0", exactly one at vdd
void read_supplies(const std::string& path, const toml::node& node, Cell& cell) {
    const auto* table = node.as_table();
    if (!table || table->empty()) {
        throw Error(path, line_of(node), "cell " + cell.name + ": supplies must map each supply port to \"vdd\" or \"0\"");
    }
    cell.supplies.clear();
    int high = 0;
    for (auto&& [key, value] : *table) {
        const std::string port(key.str());
        const auto* text = value.as_string();
        if (!is_name(port) || !text || (text->get() != "vdd" && text->get() != "0")) {
            throw Error(path, line_of(value), "cell " + cell.name + ": supply " + port + " must be \"vdd\" or \"0\"");
        }
        bool signal = std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end();
        for (const Output& o : cell.outputs) signal = signal || o.pin == port;
        if (signal) throw Error(path, line_of(value), "cell " + cell.name + ": " + port + " is both a signal and a supply");
        cell.supplies.push_back({port, text->get() == "vdd"});
        high += text->get() == "vdd";
    }
    if (high != 1) throw Error(path, line_of(node), "cell " + cell.name + ": exactly one supply must be at \"vdd\"");
}

Grid read_grid(const std::string& path, const toml::node& node, const std::string& name) {
    const auto* table = node.as_table();
    if (!table) throw Error(path, line_of(node), "[grids." + name + "] must be a table");
    Table t(path, *table, "grids." + name);
    Grid g;
    g.slews_ns = t.axis("slew_ns", 0.001, 10.0);
    g.loads_pf = t.axis("load_pf", 0.0001, 10.0);
    g.settle_ns = t.number("settle_ns", 0.1, 100.0);
    g.settle_ns_per_pf = t.number("settle_ns_per_pf", 0.0, 10000.0);
    g.reference_slew_ns = t.number("reference_slew_ns", 0.001, 10.0);
    g.reference_load_pf = t.number("reference_load_pf", 0.0001, 10.0);
    g.window_steps = t.has("window_steps") ? t.number("window_steps", 10, 100000) : 0;
    if (!on_axis(g.slews_ns, g.reference_slew_ns)) {
        throw Error(path, line_of(t.get("reference_slew_ns")), "grids." + name + ".reference_slew_ns is not a point of its slew_ns");
    }
    if (!on_axis(g.loads_pf, g.reference_load_pf)) {
        throw Error(path, line_of(t.get("reference_load_pf")), "grids." + name + ".reference_load_pf is not a point of its load_pf");
    }
    t.refuse_unknown();
    return g;
}

Cell read_cell(const std::string& path, const toml::table& table) {
    Table t(path, table, "cell");
    Cell cell;
    cell.line = line_of(table);
    cell.name = t.text("name");
    if (!is_name(cell.name)) throw Error(path, cell.line, "bad cell name \"" + cell.name + "\"");
    cell.kind = t.has("kind") ? t.text("kind") : "logic";
    if (cell.kind != "logic" && cell.kind != "tap" && cell.kind != "decap") {
        throw Error(path, line_of(t.get("kind")), "cell " + cell.name + ": kind must be logic, tap or decap");
    }
    if (cell.kind != "logic") {
        t.refuse_unknown();
        return cell;
    }

    const toml::node& inputs = t.get("inputs");
    const auto* list = inputs.as_array();
    if (!list || list->empty()) throw Error(path, line_of(inputs), "cell " + cell.name + ": inputs must list pin names");
    for (const toml::node& item : *list) {
        const auto* s = item.as_string();
        if (!s || !is_name(s->get())) throw Error(path, line_of(item), "cell " + cell.name + ": bad input pin name");
        if (std::find(cell.inputs.begin(), cell.inputs.end(), s->get()) != cell.inputs.end()) {
            throw Error(path, line_of(item), "cell " + cell.name + ": input " + s->get() + " is listed twice");
        }
        cell.inputs.push_back(s->get());
    }

    const toml::node& outputs = t.get("outputs");
    const auto* map = outputs.as_table();
    if (!map || map->empty()) throw Error(path, line_of(outputs), "cell " + cell.name + ": outputs must map pins to functions");
    for (auto&& [key, node] : *map) {
        const std::string pin(key.str());
        const auto* s = node.as_string();
        if (!is_name(pin) || !s) throw Error(path, line_of(node), "cell " + cell.name + ": output " + pin + " needs a function string");
        if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end()) {
            throw Error(path, line_of(node), "cell " + cell.name + ": " + pin + " is both input and output");
        }
        Output output{pin, Function::parse(s->get(), path, line_of(node))};
        for (const std::string& used : output.function.pins()) {
            if (t.has("flop") && (used == "IQ" || used == "IQN")) continue;
            if (std::find(cell.inputs.begin(), cell.inputs.end(), used) == cell.inputs.end()) {
                throw Error(path, line_of(node), "cell " + cell.name + ": function of " + pin + " uses " + used +
                                                     ", which is not an input");
            }
        }
        if (t.has("flop") && output.function.pins() != std::set<std::string>{"IQ"} &&
            output.function.pins() != std::set<std::string>{"IQN"}) {
            throw Error(path, line_of(node), "cell " + cell.name + ": a flop's output must be IQ or IQN");
        }
        cell.outputs.push_back(std::move(output));
    }
    if (t.has("flop")) read_flop(path, t.get("flop"), cell);
    if (t.has("three_state")) {
        if (cell.sequential) throw Error(path, line_of(t.get("three_state")), "cell " + cell.name + ": a flop can't be three-state");
        read_three_state(path, t.get("three_state"), cell);
    }
    if (t.has("supplies")) {
        if (cell.sequential) {
            throw Error(path, line_of(t.get("supplies")), "cell " + cell.name + ": a flop's supplies are VDD and VSS, which aslew char handles");
        }
        read_supplies(path, t.get("supplies"), cell);
    }
    if (t.has("grid")) {
        cell.grid = t.text("grid");
        if (!is_name(cell.grid)) throw Error(path, line_of(t.get("grid")), "cell " + cell.name + ": bad grid name \"" + cell.grid + "\"");
    }
    t.refuse_unknown();
    return cell;
}

}

Settings load_settings(const std::string& path) {
    const toml::table root = parse(path);
    Settings s;
    s.path = path;

    Table thresholds(path, sub(path, root, "thresholds"), "thresholds");
    s.delay_threshold = thresholds.number("delay", 10, 90);
    s.slew_lower = thresholds.number("slew_lower", 5, 45);
    s.slew_upper = thresholds.number("slew_upper", 55, 95);
    thresholds.refuse_unknown();

    Table grid(path, sub(path, root, "grid"), "grid");
    s.slews_ns = grid.axis("slew_ns", 0.001, 10.0);
    s.loads_pf = grid.axis("load_pf", 0.0001, 10.0);
    s.settle_ns = grid.number("settle_ns", 0.1, 100.0);
    s.settle_ns_per_pf = grid.number("settle_ns_per_pf", 0.0, 10000.0);
    s.settled_pct = grid.number("settled_pct", 0.01, 10.0);
    grid.refuse_unknown();

    Table reference(path, sub(path, root, "reference"), "reference");
    s.reference_slew_ns = reference.number("slew_ns", 0.001, 10.0);
    s.reference_load_pf = reference.number("load_pf", 0.0001, 10.0);
    if (!on_axis(s.slews_ns, s.reference_slew_ns)) {
        throw Error(path, line_of(reference.get("slew_ns")), "reference.slew_ns is not a point of grid.slew_ns");
    }
    if (!on_axis(s.loads_pf, s.reference_load_pf)) {
        throw Error(path, line_of(reference.get("load_pf")), "reference.load_pf is not a point of grid.load_pf");
    }
    reference.refuse_unknown();

    Table constraints(path, sub(path, root, "constraints"), "constraints");
    s.constraints.slews_ns = constraints.axis("slew_ns", 0.001, 10.0);
    for (double slew : s.constraints.slews_ns) {
        if (!on_axis(s.slews_ns, slew)) {
            throw Error(path, line_of(constraints.get("slew_ns")), "constraints.slew_ns holds " + significant(slew, 12) +
                                                                      ", which is not a point of grid.slew_ns");
        }
    }
    s.constraints.lowest_ns = constraints.number("lowest_ns", -10.0, 0.0);
    s.constraints.highest_ns = constraints.number("highest_ns", 0.01, 10.0);
    s.constraints.resolution_ns = constraints.number("resolution_ns", 0.0001, 0.1);
    s.constraints.push_out_pct = constraints.number("push_out_pct", 1.0, 100.0);
    constraints.refuse_unknown();

    if (const toml::node* grids = root.get("grids")) {
        const auto* table = grids->as_table();
        if (!table) throw Error(path, line_of(*grids), "[grids] must hold tables of grids");
        for (auto&& [key, node] : *table) {
            const std::string name(key.str());
            if (!is_name(name)) throw Error(path, line_of(node), "bad grid name \"" + name + "\"");
            s.grids[name] = read_grid(path, node, name);
        }
    }

    const toml::node* cells = root.get("cell");
    if (!cells || !cells->as_array()) throw Error(path, 0, "no [[cell]] entries");
    std::set<std::string> names;
    for (const toml::node& node : *cells->as_array()) {
        const auto* table = node.as_table();
        if (!table) throw Error(path, line_of(node), "[[cell]] must be a table");
        Cell cell = read_cell(path, *table);
        if (!names.insert(cell.name).second) throw Error(path, cell.line, "cell " + cell.name + " is listed twice");
        if (!cell.grid.empty() && !s.grids.count(cell.grid)) {
            throw Error(path, line_of(*table->get("grid")), "cell " + cell.name + ": no [grids." + cell.grid + "]");
        }
        s.cells.push_back(std::move(cell));
    }
    for (auto&& [key, node] : root) {
        const std::string name(key.str());
        if (name != "thresholds" && name != "grid" && name != "reference" && name != "constraints" && name != "grids" &&
            name != "cell") {
            throw Error(path, line_of(node), "unknown table [" + name + "]");
        }
    }
    return s;
}

Corner load_corner(const std::string& path, const std::string& name) {
    // signoff's configuration holds some corners and includes the limits file, which holds others
    std::vector<std::string> files = {path};
    std::set<std::string> seen;
    for (size_t f = 0; f < files.size(); ++f) {
        const std::string file = files[f];
        if (!seen.insert(file).second) continue;
        const toml::table root = parse(file);
        if (const toml::node* include = root.get("include")) {
            if (const auto* one = include->as_string()) {
                files.push_back(one->get());
            } else if (const auto* list = include->as_array()) {
                for (const toml::node& item : *list) {
                    const auto* text = item.as_string();
                    if (!text) throw Error(file, line_of(item), "include must list paths");
                    files.push_back(text->get());
                }
            } else {
                throw Error(file, line_of(*include), "include must be a path or a list of paths");
            }
        }
        const toml::node* corners = root.get("corner");
        if (!corners) continue;
        if (!corners->as_array()) throw Error(file, line_of(*corners), "corner must be an array of tables");
        for (const toml::node& node : *corners->as_array()) {
            const auto* table = node.as_table();
            if (!table) throw Error(file, line_of(node), "a [[corner]] entry must be a table");
            const auto* n = table->get_as<std::string>("name");
            if (!n || n->get() != name || !table->contains("process")) continue;
            Table t(file, *table, "corner");
            Corner corner;
            corner.name = name;
            corner.process = t.text("process");
            corner.vdd = t.number("vdd", 0.5, 2.0);
            corner.temp = t.number("temp", -55, 175);
            model_section(corner);
            return corner;
        }
    }
    throw Error(path, 0, "no [[corner]] named " + name + " with a process, in it or the files that it includes");
}

bool Cell::three_state() const {
    for (const Output& o : outputs) if (!o.enable.empty()) return true;
    return false;
}

Settings on_grid(const Settings& settings, const std::string& grid) {
    if (grid.empty()) return settings;
    const auto found = settings.grids.find(grid);
    if (found == settings.grids.end()) throw Error(settings.path, 0, "no [grids." + grid + "]");
    const Grid& g = found->second;
    Settings s = settings;
    s.slews_ns = g.slews_ns;
    s.loads_pf = g.loads_pf;
    s.settle_ns = g.settle_ns;
    s.settle_ns_per_pf = g.settle_ns_per_pf;
    s.reference_slew_ns = g.reference_slew_ns;
    s.reference_load_pf = g.reference_load_pf;
    s.window_steps = g.window_steps;
    return s;
}

std::string source_of(const std::string& port) {
    std::string name = "v";
    for (char c : port) name += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return name;
}

std::string supply_source(const std::vector<Supply>& supplies) {
    for (const Supply& supply : supplies) if (supply.high) return source_of(supply.port);
    throw Error("", 0, "no supply is held at the corner's voltage");
}

std::string model_section(const Corner& corner) {
    static const std::set<std::string> known = {"tt", "ss", "ff", "sf", "fs"};
    if (!known.count(corner.process)) throw Error("", 0, "corner " + corner.name + ": unknown process " + corner.process);
    return "mos_" + corner.process;
}

}
