#include "gds/gds.hpp"
#include "util/atomic_file.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace gds = aslew::gds;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

gds::Library sample() {
    gds::Library library;
    library.name = "SAMPLE";
    gds::Cell leaf{"leaf", {}, {}, {}};
    leaf.boundaries.push_back({1, 0, {{0, 0}, {500, 0}, {500, 300}, {0, 300}}});
    leaf.boundaries.push_back({8, 0, {{-100, -50}, {100, -50}, {0, 200}}});
    leaf.texts.push_back({8, 25, {0, 100}, "A"});
    gds::Cell top{"top", {}, {}, {}};
    top.boundaries.push_back({8, 0, {{0, 0}, {2000, 0}, {2000, 100}, {1000, 100}, {1000, 400}, {0, 400}}});
    top.texts.push_back({8, 25, {1500, 50}, "VDD"});
    top.texts.push_back({8, 25, {500, 350}, "OUT"});
    top.references.push_back({"leaf", {100, 200}, false, 0});
    top.references.push_back({"leaf", {1500, 200}, true, 90});
    top.references.push_back({"leaf", {-2147483648LL, 2147483647LL}, false, 180});
    library.cells = {leaf, top};
    return library;
}

std::string describe(const gds::Library& library) {
    std::ostringstream out;
    out << library.name << ' ' << library.user_unit << ' ' << library.database_unit << '\n';
    for (const auto& cell : library.cells) {
        out << "cell " << cell.name << '\n';
        for (const auto& b : cell.boundaries) {
            out << "  boundary " << b.layer << '/' << b.datatype;
            for (const auto& p : b.points) out << ' ' << p.x << ',' << p.y;
            out << '\n';
        }
        for (const auto& t : cell.texts) {
            out << "  text " << t.layer << '/' << t.texttype << ' ' << t.at.x << ',' << t.at.y << " '" << t.text << "'\n";
        }
        for (const auto& r : cell.references) {
            out << "  reference " << r.cell << ' ' << r.at.x << ',' << r.at.y << ' ' << r.reflect_x << ' ' << r.angle
                << '\n';
        }
    }
    return out.str();
}

std::string scratch(const std::string& name) {
    const fs::path folder = fs::path(ASLEW_BINARY_DIR) / "gds_test";
    fs::create_directories(folder);
    return (folder / name).string();
}

void put(const std::string& path, const std::string& bytes) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
}

std::string contents(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::string kit_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) FAIL("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2");
    return std::string(root) + "/ihp-sg13g2/" + relative;
}

}

TEST_CASE("gds real8 encodes the library units", "[gds]") {
    // 1e-3 = 0.256 * 16^-2, exponent 64 - 2 = 0x3e, mantissa 0.256 * 2^56 = 0x4189374bc6a7f0
    const std::array<std::uint8_t, 8> milli = {0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0};
    // 1e-9 = 0.268435456 * 16^-7, exponent 64 - 7 = 0x39, mantissa 0.268435456 * 2^56 = 0x44b82fa09b5a54;
    // the exact decimal would round to ...53, but the nearest double to 1e-9 lies above it
    const std::array<std::uint8_t, 8> nano = {0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54};
    CHECK(gds::encode_real8(1e-3) == milli);
    CHECK(gds::encode_real8(1e-9) == nano);
    CHECK(std::fabs(gds::decode_real8(milli.data()) - 1e-3) <= 1e-15 * 1e-3);
    CHECK(std::fabs(gds::decode_real8(nano.data()) - 1e-9) <= 1e-15 * 1e-9);
    for (double value : {0.0, 1.0, -90.0, 180.0, 0.5, 1e-12}) {
        CHECK(gds::decode_real8(gds::encode_real8(value).data()) == value);
    }
}

TEST_CASE("gds serialize and read give back the library", "[gds]") {
    const std::string path = scratch("roundtrip.gds");
    gds::write(sample(), path);
    CHECK(contents(path) == gds::serialize(sample()));
    CHECK(describe(gds::read(path)) == describe(sample()));
}

TEST_CASE("gds serialize refuses shapes GDSII cannot hold", "[gds]") {
    auto with = [](gds::Boundary boundary) {
        gds::Library library;
        library.cells.push_back({"cell", {boundary}, {}, {}});
        return library;
    };
    CHECK_THROWS_AS(gds::serialize(with({1, 0, {{0, 0}, {1LL << 31, 0}, {0, 10}}})), aslew::Error);
    CHECK_THROWS_AS(gds::serialize(with({1, 0, {{0, 0}, {10, 0}, {0, 0}}})), aslew::Error);
    CHECK_THROWS_AS(gds::serialize(with({1, 0, {{0, 0}, {10, 0}, {0, 10}, {0, 0}}})), aslew::Error);
    gds::Boundary big{1, 0, {}};
    for (int i = 0; i < 8191; ++i) big.points.push_back({i, i % 2});
    CHECK_THROWS_AS(gds::serialize(with(big)), aslew::Error);
    big.points.pop_back();
    CHECK_NOTHROW(gds::serialize(with(big)));
}

TEST_CASE("gds read refuses a truncated stream", "[gds]") {
    const std::string whole = gds::serialize(sample());
    const std::string path = scratch("truncated.gds");
    // every cut, so both record ends and record middles are covered
    for (std::size_t cut = 0; cut < whole.size(); ++cut) {
        put(path, whole.substr(0, cut));
        INFO("cut at byte " << cut);
        CHECK_THROWS_MATCHES(gds::read(path), aslew::Error,
                             Catch::Matchers::MessageMatches(ContainsSubstring(path) && ContainsSubstring("byte ")));
    }
}

TEST_CASE("gds read refuses a missing file", "[gds]") {
    const std::string path = scratch("no_such_file.gds");
    fs::remove(path);
    CHECK_THROWS_MATCHES(gds::read(path), aslew::Error, Catch::Matchers::MessageMatches(ContainsSubstring(path)));
    CHECK_THROWS_AS(gds::read(ASLEW_BINARY_DIR), aslew::Error);
}

TEST_CASE("gds read refuses malformed records", "[gds]") {
    const std::string whole = gds::serialize(sample());
    const std::string path = scratch("malformed.gds");
    auto refused = [&](std::string bytes, const std::string& expected) {
        put(path, bytes);
        CHECK_THROWS_MATCHES(gds::read(path), aslew::Error,
                             Catch::Matchers::MessageMatches(ContainsSubstring(path) && ContainsSubstring(expected)));
    };
    // HEADER is bytes 0-5, BGNLIB 6-33, LIBNAME starts at 34
    std::string bytes = whole;
    bytes[34 + 2] = 0x3f;
    refused(bytes, "byte 34: unknown record type 0x3f");
    bytes = whole;
    bytes[3] = 0x03;
    refused(bytes, "byte 0: HEADER record has data type 0x03");
    bytes = whole;
    bytes[bytes.size() - 8 + 2] = 0x11;
    refused(bytes, "ENDEL record where an element or ENDSTR was expected");
    refused(whole + std::string("\0\0\0\x01", 4), "data after ENDLIB");
    put(path, whole + std::string(2048, '\0'));
    CHECK_NOTHROW(gds::read(path));
}

TEST_CASE("gds write replaces whole files and leaves none on failure", "[gds]") {
    const std::string missing = scratch("no_such_folder") + "/out.gds";
    fs::remove_all(fs::path(missing).parent_path());
    CHECK_THROWS_AS(gds::write(sample(), missing), aslew::Error);
    CHECK_FALSE(fs::exists(missing));

    const std::string path = scratch("replaced.gds");
    put(path, std::string(100000, 'x'));
    gds::write(sample(), path);
    CHECK(contents(path) == gds::serialize(sample()));
}

TEST_CASE("gds reads the kit standard cells", "[gds]") {
    const std::string path = kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds");
    const gds::Library library = gds::read(path);
    CHECK(library.database_unit == 1e-9);
    const gds::Cell* inverter = nullptr;
    for (const auto& cell : library.cells) {
        if (cell.name == "sg13g2_inv_1") inverter = &cell;
    }
    REQUIRE(inverter);
    CHECK(inverter->boundaries.size() == 40);
    CHECK(inverter->texts.size() == 4);
}

TEST_CASE("gds reads the kit io cells", "[gds]") {
    const std::string path = kit_file("libs.ref/sg13g2_io/gds/sg13g2_io.gds");
    const gds::Library library = gds::read(path);
    std::size_t references = 0;
    for (const auto& cell : library.cells) references += cell.references.size();
    CHECK(library.cells.size() == 46);
    CHECK(references == 110);
}

// also run by tests/gds_readback.sh, which checks the file with KLayout
TEST_CASE("gds readback fixture for klayout", "[gds]") {
    const gds::Library library = sample();
    const std::string gds_path = std::string(ASLEW_BINARY_DIR) + "/gds_readback.gds";
    const std::string json_path = std::string(ASLEW_BINARY_DIR) + "/gds_readback.json";

    nlohmann::json expected;
    expected["database_unit"] = library.database_unit;
    for (const auto& cell : library.cells) {
        nlohmann::json entry = {{"name", cell.name}, {"boundaries", nlohmann::json::array()},
                                {"texts", nlohmann::json::array()}, {"references", nlohmann::json::array()}};
        for (const auto& b : cell.boundaries) {
            nlohmann::json points = nlohmann::json::array();
            for (const auto& p : b.points) points.push_back({p.x, p.y});
            entry["boundaries"].push_back({{"layer", b.layer}, {"datatype", b.datatype}, {"points", points}});
        }
        for (const auto& t : cell.texts) {
            entry["texts"].push_back(
                {{"layer", t.layer}, {"texttype", t.texttype}, {"at", {t.at.x, t.at.y}}, {"text", t.text}});
        }
        for (const auto& r : cell.references) {
            entry["references"].push_back(
                {{"cell", r.cell}, {"at", {r.at.x, r.at.y}}, {"reflect_x", r.reflect_x}, {"angle", r.angle}});
        }
        expected["cells"].push_back(entry);
    }
    gds::write(library, gds_path);
    aslew::write_file_atomically(json_path, expected.dump(2) + "\n");
    CHECK(describe(gds::read(gds_path)) == describe(library));
}
