#include "spec/spec.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace spec = aslew::spec;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string committed = std::string(ASLEW_SOURCE_DIR) + "/spec.toml";

std::vector<std::string> committed_lines() {
    std::ifstream in(committed);
    REQUIRE(in);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

// each test case gets a folder of its own, since ctest may run them side by side
fs::path folder(const std::string& name) {
    const fs::path path = fs::path(ASLEW_BINARY_DIR) / "spec_test" / name;
    fs::remove_all(path);
    fs::create_directories(path);
    return path;
}

std::string write(const fs::path& path, const std::vector<std::string>& lines) {
    std::ofstream out(path);
    REQUIRE(out);
    for (const std::string& line : lines) out << line << '\n';
    out.close();
    REQUIRE(out);
    return path.string();
}

std::string trim(const std::string& text) {
    const size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return "";
    const size_t last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

struct Entry {
    std::string table;
    std::string key;
    int index = -1;  // zero-based line index
    int table_index = -1;
};

// every key = value line of the file, with the table it belongs to
std::vector<Entry> entries(const std::vector<std::string>& lines) {
    std::vector<Entry> out;
    std::string table;
    int table_index = -1;
    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string text = trim(lines[i]);
        if (text.empty() || text[0] == '#') continue;
        if (text[0] == '[') {
            table = text.substr(1, text.find(']') - 1);
            table_index = static_cast<int>(i);
            continue;
        }
        const size_t equals = text.find('=');
        if (equals == std::string::npos) continue;
        out.push_back({table, trim(text.substr(0, equals)), static_cast<int>(i), table_index});
    }
    return out;
}

Entry find(const std::vector<std::string>& lines, const std::string& full) {
    for (const Entry& e : entries(lines)) {
        if (e.table + "." + e.key == full) return e;
    }
    FAIL("spec.toml has no key " << full);
    return {};
}

// the message of the aslew::Error that loading the file throws
std::string refusal(const std::string& path) {
    try {
        spec::load(path);
    } catch (const aslew::Error& e) {
        return e.what();
    } catch (const std::exception& e) {
        FAIL("not an aslew::Error: " << e.what());
    }
    FAIL(path << " was accepted");
    return {};
}

std::string at(const std::string& path, int index) { return path + ":" + std::to_string(index + 1) + ":"; }

// a real number with the digits to read back exactly, and a point so that TOML takes it as a float
std::string real(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.17g", value);
    std::string text = buffer;
    if (text.find_first_of(".eEn") == std::string::npos) text += ".0";
    return text;
}

}

TEST_CASE("spec the committed spec.toml loads", "[spec]") {
    const spec::Spec s = spec::load(committed);
    CHECK(s.kit.name == "ihp-sg13g2");
    CHECK(s.slice.slices_per_pad * s.slice.slice_pitch == s.slice.pad_pitch);
}

TEST_CASE("spec refuses every number just outside its range", "[spec]") {
    const std::vector<std::string> lines = committed_lines();
    const fs::path dir = folder("range");
    for (const spec::Range& r : spec::ranges()) {
        const Entry e = find(lines, r.key);
        const double step = r.integer ? 1.0 : 1e-6 * (r.max - r.min);
        for (const double value : {r.min - step, r.max + step}) {
            const std::string text = r.integer ? std::to_string(std::lround(value)) : real(value);
            INFO(r.key << " = " << text);
            std::vector<std::string> copy = lines;
            copy[e.index] = e.key + " = " + text;
            const std::string path = write(dir / (r.key + (value < r.min ? ".low" : ".high") + ".toml"), copy);
            const std::string message = refusal(path);
            CHECK_THAT(message, ContainsSubstring(at(path, e.index)));
            CHECK_THAT(message, ContainsSubstring(r.key));
        }
    }
}

TEST_CASE("spec shows a refused number with the digits that put it outside", "[spec]") {
    const std::vector<std::string> lines = committed_lines();
    const fs::path dir = folder("range_digits");
    for (const spec::Range& r : spec::ranges()) {
        if (r.integer) continue;
        const Entry e = find(lines, r.key);
        const double step = 1e-6 * (r.max - r.min);
        for (const double value : {r.min - step, r.max + step}) {
            INFO(r.key << " = " << real(value));
            std::vector<std::string> copy = lines;
            copy[e.index] = e.key + " = " + real(value);
            const std::string path = write(dir / (r.key + (value < r.min ? ".low" : ".high") + ".toml"), copy);
            const std::string message = refusal(path);
            // the value the message quotes must itself lie outside the range
            const std::string mark = r.key + " = ";
            const size_t start = message.find(mark);
            REQUIRE(start != std::string::npos);
            const double quoted = std::stod(message.substr(start + mark.size()));
            CHECK((quoted < r.min || quoted > r.max));
        }
    }
}

TEST_CASE("spec refuses a missing key at its table's line", "[spec]") {
    const std::vector<std::string> lines = committed_lines();
    const fs::path dir = folder("missing");
    for (const Entry& e : entries(lines)) {
        INFO("without " << e.table << "." << e.key);
        std::vector<std::string> copy = lines;
        copy.erase(copy.begin() + e.index);
        const std::string path = write(dir / (e.table + "." + e.key + ".toml"), copy);
        const std::string message = refusal(path);
        CHECK_THAT(message, ContainsSubstring(at(path, e.table_index)));
        CHECK_THAT(message, ContainsSubstring(e.key));
    }
}

TEST_CASE("spec refuses an unknown key at its line", "[spec]") {
    std::vector<std::string> lines = committed_lines();
    const Entry e = find(lines, "template.pad_pitch");
    lines.insert(lines.begin() + e.index + 1, "pad_spacing = 1.0");
    const std::string path = write(folder("unknown") / "spec.toml", lines);
    const std::string message = refusal(path);
    CHECK_THAT(message, ContainsSubstring(at(path, e.index + 1)));
    CHECK_THAT(message, ContainsSubstring("pad_spacing"));
}

TEST_CASE("spec refuses a garbled file at the line of the fault", "[spec]") {
    const std::vector<std::string> lines = committed_lines();
    const fs::path dir = folder("garbled");

    SECTION("unterminated string") {
        const Entry e = find(lines, "kit.pad_cell");
        std::vector<std::string> copy = lines;
        copy[e.index] = "pad_cell = \"sg13g2_IOPadOut30mA";
        const std::string path = write(dir / "string.toml", copy);
        CHECK_THAT(refusal(path), ContainsSubstring(at(path, e.index)));
    }
    SECTION("doubled equals sign") {
        const Entry e = find(lines, "template.pad_pitch");
        std::vector<std::string> copy = lines;
        copy[e.index] = "pad_pitch = = 3";
        const std::string path = write(dir / "equals.toml", copy);
        CHECK_THAT(refusal(path), ContainsSubstring(at(path, e.index)));
    }
    SECTION("unclosed table header") {
        std::vector<std::string> copy = lines;
        const Entry e = find(lines, "driver.beta");
        copy[e.table_index] = "[driver";
        const std::string path = write(dir / "header.toml", copy);
        CHECK_THAT(refusal(path), ContainsSubstring(at(path, e.table_index)));
    }
}

TEST_CASE("spec refuses a kit it does not know", "[spec]") {
    std::vector<std::string> lines = committed_lines();
    const Entry e = find(lines, "kit.name");
    lines[e.index] = "name = \"nokit\"";
    const std::string path = write(folder("kit") / "spec.toml", lines);
    const std::string message = refusal(path);
    CHECK_THAT(message, ContainsSubstring(at(path, e.index)));
    CHECK_THAT(message, ContainsSubstring("nokit"));
}

TEST_CASE("spec refuses a slice pitch that does not divide the pad pitch", "[spec]") {
    std::vector<std::string> lines = committed_lines();
    const Entry e = find(lines, "template.slice_pitch");
    // 160 times 0.48 is 76.8, not the pad's 80
    lines[e.index] = "slice_pitch = 0.48";
    const std::string path = write(folder("relation") / "spec.toml", lines);
    const std::string message = refusal(path);
    CHECK_THAT(message, ContainsSubstring(at(path, e.index)));
    CHECK_THAT(message, ContainsSubstring("slice_pitch"));
}

TEST_CASE("spec refuses a path it cannot read", "[spec]") {
    const fs::path dir = folder("unreadable");
    SECTION("missing file") {
        const std::string path = (dir / "absent.toml").string();
        CHECK_THAT(refusal(path), ContainsSubstring(path));
    }
    SECTION("directory") {
        const std::string path = dir.string();
        CHECK_THAT(refusal(path), ContainsSubstring(path));
    }
}
