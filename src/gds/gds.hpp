#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace aslew::gds {

// database units
struct Point {
    std::int64_t x = 0, y = 0;
};

// closed polygon; the first point is not repeated at the end in memory,
// the writer repeats it as GDSII requires
struct Boundary {
    int layer = 0, datatype = 0;
    std::vector<Point> points;
};

struct Text {
    int layer = 0, texttype = 0;
    Point at;
    std::string text;
};

// SREF; reflection about the x axis comes before the rotation (degrees, counter-clockwise)
struct Reference {
    std::string cell;
    Point at;
    bool reflect_x = false;
    double angle = 0;
};

struct Cell {
    std::string name;
    std::vector<Boundary> boundaries;
    std::vector<Text> texts;
    std::vector<Reference> references;
};

struct Library {
    std::string name = "LIB";
    double user_unit = 1e-3;
    double database_unit = 1e-9;
    std::vector<Cell> cells;
};

// GDSII excess-64 base-16 real
std::array<std::uint8_t, 8> encode_real8(double value);
double decode_real8(const std::uint8_t* bytes);

std::string serialize(const Library& library);
void write(const Library& library, const std::string& path);

// strict reader; PATH and AREF elements are refused, BOX and NODE elements are skipped
Library read(const std::string& path);

}
