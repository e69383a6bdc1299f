#include "char/config.hpp"
#include "char/library.hpp"
#include "char/scenario.hpp"
#include "char/three_state.hpp"
#include "char/verilog.hpp"
#include "util/atomic_file.hpp"
#include "util/error.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>

namespace chr = aslew::chr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = std::string(ASLEW_SOURCE_DIR) + "/tests/cases/char/";

void refused(const std::string& name, const std::string& message, int line) {
    try {
        chr::load_settings(cases + name);
        FAIL("no error for " + name);
    } catch (const aslew::Error& e) {
        CHECK_THAT(std::string(e.what()), ContainsSubstring(name + ":" + std::to_string(line) + ":") && ContainsSubstring(message));
    }
}

chr::Corner typ() {
    chr::Corner c;
    c.name = "typ";
    c.process = "tt";
    c.vdd = 1.2;
    c.temp = 25;
    return c;
}

chr::Library library() {
    chr::Library l;
    l.settings = chr::load_settings(cases + "three_state_good.toml");
    l.corner = typ();
    l.name = "aslew_typ";
    l.command = "aslew char --corner typ";
    return l;
}

// a 2 by 2 table on the pad grid whose value at the reference point, the last row and column, is `value`
chr::Table table(double value) { return {{9, 9}, {9, value}}; }

// a segment whose output PAD follows D while EN is high, or while it is low
chr::CellModel segment(const std::string& name, bool enable_high) {
    chr::CellModel cell;
    cell.name = name;
    cell.kind = "logic";
    cell.grid = "pad";
    cell.area = 661.5;
    cell.ports = {"D", "EN", "PAD"};
    cell.supplies = {{"VDDD", true}, {"VSSD", false}, {"VSS", false}};
    chr::PinModel d{"D", true, "", "", 0.097, 0.096, {}};
    chr::PinModel en{"EN", true, "", "", 0.065, 0.066, {}};
    chr::PinModel pad{"PAD", false, "D", "D", 0.0965, 0.0964, {}};
    pad.three_state = enable_high ? "!EN" : "EN";
    pad.enable = "EN";
    pad.enable_high = enable_high;
    cell.pins = {d, en, pad};
    chr::ArcTables data;
    data.input = "D";
    data.output = "PAD";
    data.cell_rise = table(0.339);
    data.cell_fall = table(0.322);
    data.rise_transition = data.fall_transition = table(0.5);
    data.rise_power = data.fall_power = table(0.2);
    chr::ArcTables enable;
    enable.input = "EN";
    enable.output = "PAD";
    enable.positive = enable_high;
    enable.type = "three_state_enable";
    enable.cell_rise = table(0.336);
    enable.cell_fall = table(0.392);
    enable.rise_transition = enable.fall_transition = table(0.5);
    enable.rise_power = enable.fall_power = table(0.3);
    chr::ArcTables disable;
    disable.input = "EN";
    disable.output = "PAD";
    disable.positive = !enable_high;
    disable.type = "three_state_disable";
    disable.cell_rise = table(0.158);
    disable.cell_fall = table(0.098);
    disable.rise_transition = table(0.031);
    disable.fall_transition = table(0.032);
    cell.arcs = {data, enable, disable};
    cell.leakage = {{"!D&!EN", 2930}, {"D&!EN", 2040}, {"!D&EN", 5447}, {"D&EN", 4376}};
    return cell;
}

}

TEST_CASE("a three-state cell's settings: its enable, supplies and grid", "[three_state]") {
    const chr::Settings s = chr::load_settings(cases + "three_state_good.toml");
    REQUIRE(s.cells.size() == 1);
    const chr::Cell& cell = s.cells.front();
    CHECK(cell.three_state());
    REQUIRE(cell.outputs.size() == 1);
    CHECK(cell.outputs.front().enable == "EN");
    CHECK(cell.outputs.front().enable_high);
    REQUIRE(cell.supplies.size() == 3);
    CHECK(chr::supply_source(cell.supplies) == "vvddd");
    CHECK(cell.grid == "pad");
    const chr::Settings pad = chr::on_grid(s, cell.grid);
    CHECK(pad.loads_pf == std::vector<double>{0.25, 1.0});
    CHECK(pad.reference_load_pf == Approx(1.0));
    CHECK(pad.settle_ns_per_pf == Approx(1.5));
    CHECK(pad.window_steps == Approx(200));
    // the default grid is left as it is
    CHECK(chr::on_grid(s, "").loads_pf == std::vector<double>{0.001, 0.002});
    CHECK_THROWS_WITH(chr::on_grid(s, "ground"), ContainsSubstring("no [grids.ground]"));
}

TEST_CASE("a garbled three-state entry is refused with its file and line", "[three_state]") {
    refused("three_state_garbled.toml", "missing ')'", 37);
    refused("three_state_not_output.toml", "three_state names Q, which is not an output", 37);
    refused("three_state_two_pins.toml", "must be one input pin", 37);
    refused("three_state_not_table.toml", "three_state must map an output", 37);
    refused("three_state_constant.toml", "does not depend on EN", 37);
    refused("three_state_function_pin.toml", "the function of PAD uses its enable pin D", 37);
    refused("supplies_garbled.toml", "supply VDDD must be \"vdd\" or \"0\"", 38);
    refused("supplies_two_high.toml", "exactly one supply must be at \"vdd\"", 38);
    refused("grid_unknown.toml", "no [grids.ground]", 39);
    refused("grid_reference_off.toml", "reference_load_pf is not a point of its load_pf", 30);
}

TEST_CASE("the Liberty writer gives a three-state cell its supplies, condition and arcs", "[three_state]") {
    chr::Library l = library();
    l.cells = {segment("asseg_w4", true)};
    const std::string text = chr::liberty(l);
    CHECK_THAT(text, ContainsSubstring("  voltage_map (VDDD, 1.2);\n  voltage_map (VSSD, 0);\n  voltage_map (VSS, 0);\n"));
    CHECK_THAT(text, ContainsSubstring("  lu_table_template (pad_delay_template) {\n    variable_1 : input_net_transition;\n"
                                       "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.04, 0.16\");\n"
                                       "    index_2 (\"0.25, 1\");\n  }\n"));
    CHECK_THAT(text, ContainsSubstring("    pg_pin (VDDD) {\n      voltage_name : VDDD;\n      pg_type : primary_power;\n    }\n"
                                       "    pg_pin (VSSD) {\n      voltage_name : VSSD;\n      pg_type : primary_ground;\n    }\n"
                                       "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : backup_ground;\n    }\n"));
    CHECK_THAT(text, ContainsSubstring("    pin (PAD) {\n      direction : \"output\";\n      related_power_pin : VDDD;\n"
                                       "      related_ground_pin : VSSD;\n      function : \"D\";\n      three_state : \"!EN\";\n"
                                       "      capacitance : 0.09645;\n      rise_capacitance : 0.0965;\n      fall_capacitance : 0.0964;\n"
                                       "      max_capacitance : 1;\n"));
    CHECK_THAT(text, ContainsSubstring("        related_pin : \"EN\";\n        timing_sense : positive_unate;\n"
                                       "        timing_type : three_state_enable;\n        cell_rise (pad_delay_template) {\n"));
    CHECK_THAT(text, ContainsSubstring("        related_pin : \"EN\";\n        timing_sense : negative_unate;\n"
                                       "        timing_type : three_state_disable;\n        cell_rise (pad_delay_template) {\n"));
    CHECK_THAT(text, ContainsSubstring("      max_transition : 0.16;\n"));
    CHECK_THAT(text, ContainsSubstring("A three-state output's enable delay"));
    // the disable arc holds no energy, and the enable's is on the output
    CHECK(text.find("related_pin : \"EN\";\n        rise_power") != std::string::npos);
    size_t groups = 0;
    for (size_t at = text.find("internal_power ()"); at != std::string::npos; at = text.find("internal_power ()", at + 1)) ++groups;
    CHECK(groups == 2);

    // an enable that acts while low swaps the senses
    l.cells = {segment("asseg_w4", false)};
    const std::string low = chr::liberty(l);
    CHECK_THAT(low, ContainsSubstring("three_state : \"EN\";"));
    CHECK_THAT(low, ContainsSubstring("timing_sense : negative_unate;\n        timing_type : three_state_enable;"));
    CHECK_THAT(low, ContainsSubstring("timing_sense : positive_unate;\n        timing_type : three_state_disable;"));
}

TEST_CASE("a library of VDD and VSS cells has no supply groups", "[three_state]") {
    chr::Library l = library();
    chr::CellModel cell = segment("asseg_w4", true);
    cell.supplies = {{"VDD", true}, {"VSS", false}};
    cell.pins.back().three_state.clear();
    cell.pins.back().enable.clear();
    cell.arcs.resize(1);
    l.cells = {cell};
    const std::string text = chr::liberty(l);
    CHECK(text.find("voltage_map") == std::string::npos);
    CHECK(text.find("pg_pin") == std::string::npos);
    CHECK(text.find("related_power_pin") == std::string::npos);
    CHECK(text.find("three_state") == std::string::npos);
}

TEST_CASE("the Verilog model of a three-state output floats while it is off", "[three_state]") {
    const std::string text = chr::verilog(library(), segment("asseg_w4", true));
    CHECK_THAT(text, ContainsSubstring("module asseg_w4 (D, EN, PAD, VDDD, VSSD, VSS);\n"));
    CHECK_THAT(text, ContainsSubstring("    inout VDDD;\n    inout VSSD;\n    inout VSS;\n"));
    CHECK_THAT(text, ContainsSubstring("// VDDD, VSSD and VSS are not modelled"));
    CHECK_THAT(text, ContainsSubstring("    assign PAD = EN ? D : 1'bz;\n"));
    CHECK_THAT(text, ContainsSubstring("        (D => PAD) = (0.339, 0.322);\n"));
    // (01, 10, 0z, z1, 1z, z0), with the disable's rise table for 0 to z
    CHECK_THAT(text, ContainsSubstring("        (EN => PAD) = (0.336, 0.392, 0.158, 0.336, 0.098, 0.392);\n"));
    const std::string low = chr::verilog(library(), segment("asseg_w4", false));
    CHECK_THAT(low, ContainsSubstring("    assign PAD = EN ? 1'bz : D;\n"));

    chr::CellModel lacking = segment("asseg_w4", true);
    lacking.arcs.pop_back();
    CHECK_THROWS_WITH(chr::verilog(library(), lacking), ContainsSubstring("has no disable"));
}

TEST_CASE("the disable log gives each state's delay and transition, and a garbled one fails", "[three_state]") {
    const chr::Settings s = chr::on_grid(chr::load_settings(cases + "three_state_good.toml"), "pad");
    const std::string good =
        "aslew 0 before -4.1e-3\naslew 0 delay 1.08e-10\naslew 0 transition 3.2e-11\n"
        "aslew 1 before -4.0e-3\naslew 1 delay 1.57e-10\naslew 1 transition 3.5e-11\n"
        "aslew 2 before 3.9e-3\naslew 2 delay 5.8e-11\naslew 2 transition 3.3e-11\n"
        "aslew 3 before 3.8e-3\naslew 3 delay 9.8e-11\naslew 3 transition 6.9e-11\n";
    const chr::Disable d = chr::parse_disable(good, "disable.log", s, 2);
    CHECK(d.delays[0][1] == Approx(0.157));
    CHECK(d.delays[1][0] == Approx(0.058));
    CHECK(d.transitions[1][1] == Approx(0.069));
    // a missing point, a value that is not a number, a failed measure and a driver that is off
    CHECK_THROWS_WITH(chr::parse_disable(good.substr(0, good.rfind("aslew 3 transition")), "disable.log", s, 2),
                      ContainsSubstring("no value transition for point 3"));
    std::string garbled = good;
    garbled.replace(garbled.find("9.8e-11"), 7, "9.8e-1x");
    CHECK_THROWS_WITH(chr::parse_disable(garbled, "disable.log", s, 2), ContainsSubstring("no number for delay"));
    CHECK_THROWS_WITH(chr::parse_disable("Error: measure  off  when(WHEN) : out of interval\n" + good, "disable.log", s, 2),
                      ContainsSubstring("disable.log:1: ngspice"));
    std::string idle = good;
    idle.replace(idle.find("-4.0e-3"), 7, "1.0e-12");
    CHECK_THROWS_WITH(chr::parse_disable(idle, "disable.log", s, 2), ContainsSubstring("before the enable's edge"));
    std::string rising = good;
    rising.replace(rising.find("3.3e-11"), 7, "-1.e-12");
    CHECK_THROWS_WITH(chr::parse_disable(rising, "disable.log", s, 2), ContainsSubstring("does not fall"));
}

TEST_CASE("a pulled output gets its conductances, and a deck with no pull none", "[three_state]") {
    const chr::Settings s = chr::load_settings(cases + "three_state_good.toml");
    const std::vector<chr::Supply> supplies = {{"VDDD", true}, {"VSSD", false}, {"VSS", false}};
    chr::Scenario pulled;
    pulled.waves = {{"EN", false, {{1.0, true, 0.04}}}};
    pulled.output = "PAD";
    pulled.load_pf = 1.0;
    pulled.stop_ns = 3.0;
    pulled.pulls = {{"PAD", true, 0.5}};
    chr::Scenario free = pulled;
    free.pulls.clear();
    const std::vector<std::string> ports = {"D", "EN", "PAD", "VDDD", "VSSD", "VSS"};
    const std::string deck = chr::scenario_deck(s, typ(), "seg.spice", ports, supplies, "asseg_w4", "pull", {pulled, free});
    CHECK_THAT(deck, ContainsSubstring("vvddd VDDD 0 1.2\nvvssd VSSD 0 0\nvvss VSS 0 0\n"));
    CHECK_THAT(deck, ContainsSubstring("bpull_PAD PAD 0 i=v(pull0_PAD)*v(PAD)+v(pull1_PAD)*(v(PAD)-1.2)\n"));
    CHECK_THAT(deck, ContainsSubstring("alter @vpull1_PAD[pwl] = [ 0 0.01 5e-10 0.01 5.5e-10 0 1000 0 ]\n"));
    CHECK_THAT(deck, ContainsSubstring("alter @vpull1_PAD[pwl] = [ 0 0 1000 0 ]\n"));
    const std::string plain = chr::scenario_deck(s, typ(), "seg.spice", ports, supplies, "asseg_w4", "plain", {free});
    CHECK(plain.find("pull") == std::string::npos);
    CHECK_THROWS_WITH(chr::scenario_deck(s, typ(), "seg.spice", {"D", "EN", "PAD"}, supplies, "asseg_w4", "plain", {free}),
                      ContainsSubstring("has no port VDDD"));
}

TEST_CASE("the slowest data state of a level is taken entry by entry, in either order", "[three_state]") {
    const chr::Table first = {{0.30, 0.10}, {0.20, 0.50}};
    const chr::Table second = {{0.10, 0.40}, {0.25, 0.05}};
    const chr::Table other = {{9, 9}, {9, 9}};
    const chr::Table greatest = {{0.30, 0.40}, {0.25, 0.50}};
    CHECK(chr::greatest_at_level({first, second, other}, {true, true, false}, true, "test") == greatest);
    CHECK(chr::greatest_at_level({other, second, first}, {false, true, true}, true, "test") == greatest);
    CHECK(chr::greatest_at_level({other, second, first}, {false, true, true}, false, "test") == other);
    CHECK_THROWS_WITH(chr::greatest_at_level({first, second}, {true, true}, false, "enable to 0"),
                      ContainsSubstring("enable to 0: no data state gives it"));
    CHECK_THROWS_WITH(chr::greatest_at_level({first}, {true, false}, true, "test"), ContainsSubstring("do not match"));
}

TEST_CASE("a driver must deliver a microampere into the holding source before the edge", "[three_state]") {
    const chr::Settings s = chr::on_grid(chr::load_settings(cases + "three_state_good.toml"), "pad");
    auto log = [](const std::string& before) {
        std::string text;
        for (int k = 0; k < 4; ++k) {
            text += "aslew " + std::to_string(k) + " before " + (k == 3 ? before : "1e-3") + "\naslew " + std::to_string(k) +
                    " delay 1e-10\naslew " + std::to_string(k) + " transition 3e-11\n";
        }
        return text;
    };
    CHECK(chr::parse_disable(log("1.1e-6"), "disable.log", s, 2).delays[1][1] == Approx(0.1));
    CHECK(chr::parse_disable(log("-1.1e-6"), "disable.log", s, 2).delays[1][1] == Approx(0.1));
    CHECK_THROWS_WITH(chr::parse_disable(log("0.9e-6"), "disable.log", s, 2), ContainsSubstring("before the enable's edge"));
    CHECK_THROWS_WITH(chr::parse_disable(log("-0.9e-6"), "disable.log", s, 2), ContainsSubstring("before the enable's edge"));
}

// tests/verilog_three_state.sh simulates these models, one for each polarity of the enable
TEST_CASE("verilog three-state fixtures for icarus", "[three_state]") {
    const char* given = std::getenv("ASLEW_VERILOG_FIXTURES");
    const std::string folder = given ? given : std::string(ASLEW_BINARY_DIR) + "/verilog_test";
    std::filesystem::create_directories(folder);
    for (const bool high : {true, false}) {
        const std::string name = high ? "enable_high" : "enable_low";
        aslew::write_file_atomically(folder + "/" + name + ".v", chr::verilog(library(), segment(name, high)));
    }
}
