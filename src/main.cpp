#include "gds/gds.hpp"
#include "geom/layers.hpp"
#include "geom/rules.hpp"
#include "lef/lef.hpp"
#include "spec/spec.hpp"
#include "sym/compile.hpp"
#include "sym/sym.hpp"
#include "util/atomic_file.hpp"
#include "util/error.hpp"

#include <CLI/CLI.hpp>

#include <cmath>
#include <iostream>

namespace {

using namespace aslew;

constexpr int database_units = 1000;  // per micrometre

spec::Spec load_spec(const std::string& path) {
    spec::Spec s = spec::load(path);
    const double width = lef::macro_width(s.kit.pad_lef, s.kit.pad_cell);
    if (std::fabs(width - s.slice.pad_pitch) > 1e-9) {
        throw Error(s.path, spec::line(s, "template.pad_pitch"), "template.pad_pitch is " + std::to_string(s.slice.pad_pitch) + " um but " +
                                   s.kit.pad_cell + " in " + s.kit.pad_lef + " is " + std::to_string(width) +
                                   " um wide");
    }
    return s;
}

gds::Cell to_gds(const sym::Slice& slice, const geom::Layers& layers) {
    gds::Cell cell;
    cell.name = slice.name;
    for (const auto& [name, region] : slice.layers) {
        const geom::Layer layer = layers.get(name);
        for (const geom::Polygon& polygon : geom::polygons(region)) {
            gds::Boundary b;
            b.layer = layer.number;
            b.datatype = layer.datatype;
            for (auto it = polygon.begin(); it != polygon.end(); ++it) b.points.push_back({(*it).x(), (*it).y()});
            cell.boundaries.push_back(b);
        }
    }
    const geom::Layer text = layers.get("Metal1.text");
    for (const sym::Label& label : slice.labels) {
        cell.texts.push_back({text.number, text.datatype, {label.x, label.y}, label.net});
    }
    return cell;
}

std::string sibling(const std::string& path, const std::string& name) {
    const size_t slash = path.find_last_of('/');
    return slash == std::string::npos ? name : path.substr(0, slash + 1) + name;
}

std::string stem(const std::string& path) {
    const size_t dot = path.find_last_of('.');
    const size_t slash = path.find_last_of('/');
    if (dot == std::string::npos || (slash != std::string::npos && dot < slash)) return path;
    return path.substr(0, dot);
}

int run_slice(const std::string& spec_path, const std::string& input, const std::string& output,
              const std::vector<std::string>& defines) {
    const spec::Spec s = load_spec(spec_path);
    const geom::Rules rules = geom::Rules::load(s.kit.rules);
    const geom::Layers layers = geom::Layers::load(s.kit.layers);
    const sym::Template slice = sym::make_template(s, rules);

    std::map<std::string, double> overrides;
    for (const std::string& d : defines) {
        const size_t equals = d.find('=');
        if (equals == std::string::npos || equals == 0) throw Error("", 0, "bad -D " + d + " (NAME=VALUE)");
        const std::string value = d.substr(equals + 1);
        overrides[d.substr(0, equals)] = sym::evaluate(value, {}, "-D " + d, 0);
    }
    const sym::Source source = sym::parse(input, overrides, {{"beta", s.driver.beta}});
    const sym::Slice compiled = sym::compile(source, slice, rules);

    gds::Library library;
    library.name = compiled.name;
    library.cells.push_back(to_gds(compiled, layers));
    const std::string macro = lef::macro(compiled, slice.site, database_units);
    const std::string site = lef::site(slice.site, slice.pitch, slice.height, database_units);

    gds::write(library, output);
    write_file_atomically(stem(output) + ".lef", macro);
    write_file_atomically(sibling(output, slice.site + ".lef"), site);
    return 0;
}

}

int main(int argc, char** argv) {
    CLI::App app{"aslew: pitch-matched slices on IHP SG13G2"};
    app.require_subcommand(1);
    std::string spec_path = "spec.toml";
    app.add_option("--spec", spec_path, "the project's spec.toml");

    auto* slice = app.add_subcommand("slice", "compile a symbolic slice to GDS and LEF");
    std::string input, output;
    std::vector<std::string> defines;
    slice->add_option("input", input, "the .sym file")->required();
    slice->add_option("-o,--output", output, "the GDS to write; the LEF goes beside it")->required();
    slice->add_option("-D,--define", defines, "NAME=VALUE overrides a parameter of the .sym file");

    auto* check = app.add_subcommand("check", "read spec.toml and the kit's files, and write nothing");

    CLI11_PARSE(app, argc, argv);
    try {
        if (slice->parsed()) return run_slice(spec_path, input, output, defines);
        if (check->parsed()) {
            const spec::Spec s = load_spec(spec_path);
            const geom::Rules rules = geom::Rules::load(s.kit.rules);
            geom::Layers::load(s.kit.layers);
            sym::make_template(s, rules);
            return 0;
        }
    } catch (const Error& e) {
        std::cerr << "aslew: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "aslew: " << e.what() << "\n";
        return 1;
    }
    return 1;
}
