#include "gds/gds.hpp"

#include "util/atomic_file.hpp"
#include "util/error.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <initializer_list>
#include <iterator>
#include <limits>
#include <unordered_set>
#include <utility>

namespace aslew::gds {

namespace {

namespace record {
constexpr std::uint8_t header = 0x00, begin_library = 0x01, library_name = 0x02, units = 0x03,
                       end_library = 0x04, begin_structure = 0x05, structure_name = 0x06,
                       end_structure = 0x07, boundary = 0x08, path = 0x09, structure_reference = 0x0a,
                       array_reference = 0x0b, text = 0x0c, layer = 0x0d, datatype = 0x0e, width = 0x0f,
                       xy = 0x10, end_element = 0x11, reference_name = 0x12, columns_rows = 0x13,
                       node = 0x15, texttype = 0x16, presentation = 0x17, string = 0x19,
                       transformation = 0x1a, magnification = 0x1b, angle = 0x1c,
                       reference_libraries = 0x1f, fonts = 0x20, pathtype = 0x21, generations = 0x22,
                       attribute_table = 0x23, element_flags = 0x26, nodetype = 0x2a,
                       property_attribute = 0x2b, property_value = 0x2c, box = 0x2d, boxtype = 0x2e,
                       plex = 0x2f, begin_extension = 0x30, end_extension = 0x31,
                       structure_class = 0x34, format = 0x36, mask = 0x37, end_masks = 0x38,
                       library_directory_size = 0x39, font_file_name = 0x3a, library_security = 0x3b;
constexpr std::uint8_t count = 0x3c;
}

namespace data {
constexpr std::uint8_t none = 0, bits = 1, int2 = 2, int4 = 3, real8 = 5, ascii = 6;
}

// values: exact number of values, or -1 for any number, or -2 for x, y pairs
struct Kind {
    const char* name = nullptr;
    std::uint8_t data_type = data::none;
    int values = 0;
};

const std::array<Kind, record::count>& kinds() {
    static const std::array<Kind, record::count> table = [] {
        std::array<Kind, record::count> t{};
        t[record::header] = {"HEADER", data::int2, 1};
        t[record::begin_library] = {"BGNLIB", data::int2, 12};
        t[record::library_name] = {"LIBNAME", data::ascii, -1};
        t[record::units] = {"UNITS", data::real8, 2};
        t[record::end_library] = {"ENDLIB", data::none, 0};
        t[record::begin_structure] = {"BGNSTR", data::int2, 12};
        t[record::structure_name] = {"STRNAME", data::ascii, -1};
        t[record::end_structure] = {"ENDSTR", data::none, 0};
        t[record::boundary] = {"BOUNDARY", data::none, 0};
        t[record::path] = {"PATH", data::none, 0};
        t[record::structure_reference] = {"SREF", data::none, 0};
        t[record::array_reference] = {"AREF", data::none, 0};
        t[record::text] = {"TEXT", data::none, 0};
        t[record::layer] = {"LAYER", data::int2, 1};
        t[record::datatype] = {"DATATYPE", data::int2, 1};
        t[record::width] = {"WIDTH", data::int4, 1};
        t[record::xy] = {"XY", data::int4, -2};
        t[record::end_element] = {"ENDEL", data::none, 0};
        t[record::reference_name] = {"SNAME", data::ascii, -1};
        t[record::columns_rows] = {"COLROW", data::int2, 2};
        t[record::node] = {"NODE", data::none, 0};
        t[record::texttype] = {"TEXTTYPE", data::int2, 1};
        t[record::presentation] = {"PRESENTATION", data::bits, 1};
        t[record::string] = {"STRING", data::ascii, -1};
        t[record::transformation] = {"STRANS", data::bits, 1};
        t[record::magnification] = {"MAG", data::real8, 1};
        t[record::angle] = {"ANGLE", data::real8, 1};
        t[record::reference_libraries] = {"REFLIBS", data::ascii, -1};
        t[record::fonts] = {"FONTS", data::ascii, -1};
        t[record::pathtype] = {"PATHTYPE", data::int2, 1};
        t[record::generations] = {"GENERATIONS", data::int2, 1};
        t[record::attribute_table] = {"ATTRTABLE", data::ascii, -1};
        t[record::element_flags] = {"ELFLAGS", data::bits, 1};
        t[record::nodetype] = {"NODETYPE", data::int2, 1};
        t[record::property_attribute] = {"PROPATTR", data::int2, 1};
        t[record::property_value] = {"PROPVALUE", data::ascii, -1};
        t[record::box] = {"BOX", data::none, 0};
        t[record::boxtype] = {"BOXTYPE", data::int2, 1};
        t[record::plex] = {"PLEX", data::int4, 1};
        t[record::begin_extension] = {"BGNEXTN", data::int4, 1};
        t[record::end_extension] = {"ENDEXTN", data::int4, 1};
        t[record::structure_class] = {"STRCLASS", data::bits, 1};
        t[record::format] = {"FORMAT", data::int2, 1};
        t[record::mask] = {"MASK", data::ascii, -1};
        t[record::end_masks] = {"ENDMASKS", data::none, 0};
        t[record::library_directory_size] = {"LIBDIRSIZE", data::int2, 1};
        t[record::font_file_name] = {"SRFNAME", data::ascii, -1};
        t[record::library_security] = {"LIBSECUR", data::int2, -1};
        return t;
    }();
    return table;
}

std::size_t value_size(std::uint8_t data_type) {
    switch (data_type) {
    case data::bits:
    case data::int2: return 2;
    case data::int4: return 4;
    case data::real8: return 8;
    case data::ascii: return 1;
    default: return 0;
    }
}

constexpr std::size_t max_record = 65535;
constexpr std::size_t max_boundary_points = 8190;
// all zeros except the date 2000-01-01, twice (modification and access), so output is reproducible
constexpr std::array<int, 12> timestamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

bool has_three_distinct(const std::vector<Point>& points) {
    if (points.empty()) return false;
    const Point& a = points.front();
    const Point* b = nullptr;
    for (const Point& p : points) {
        if (p.x == a.x && p.y == a.y) continue;
        if (!b) {
            b = &p;
        } else if (p.x != b->x || p.y != b->y) {
            return true;
        }
    }
    return false;
}

// writer

void put16(std::string& out, std::uint16_t value) {
    out.push_back(static_cast<char>(value >> 8));
    out.push_back(static_cast<char>(value & 0xff));
}

void put32(std::string& out, std::uint32_t value) {
    put16(out, static_cast<std::uint16_t>(value >> 16));
    put16(out, static_cast<std::uint16_t>(value & 0xffff));
}

void begin_record(std::string& out, std::uint8_t type, std::uint8_t data_type, std::size_t size) {
    put16(out, static_cast<std::uint16_t>(size + 4));
    out.push_back(static_cast<char>(type));
    out.push_back(static_cast<char>(data_type));
}

void empty_record(std::string& out, std::uint8_t type) { begin_record(out, type, data::none, 0); }

template <typename Values>
void int2_record(std::string& out, std::uint8_t type, const Values& values) {
    begin_record(out, type, data::int2, 2 * values.size());
    for (int value : values) put16(out, static_cast<std::uint16_t>(value));
}

void int2_record(std::string& out, std::uint8_t type, int value) {
    int2_record(out, type, std::array<int, 1>{value});
}

void bits_record(std::string& out, std::uint8_t type, std::uint16_t bits) {
    begin_record(out, type, data::bits, 2);
    put16(out, bits);
}

void real8_record(std::string& out, std::uint8_t type, std::initializer_list<double> values) {
    begin_record(out, type, data::real8, 8 * values.size());
    for (double value : values) {
        const auto bytes = encode_real8(value);
        out.append(reinterpret_cast<const char*>(bytes.data()), bytes.size());
    }
}

void ascii_record(std::string& out, std::uint8_t type, const std::string& text, const std::string& where) {
    if (text.find('\0') != std::string::npos) throw Error("", 0, where + ": string holds a NUL character");
    const std::size_t padded = text.size() + text.size() % 2;
    if (padded + 4 > max_record) {
        throw Error("", 0, where + ": string of " + std::to_string(text.size()) + " characters is too long for GDSII");
    }
    begin_record(out, type, data::ascii, padded);
    out += text;
    if (padded != text.size()) out.push_back('\0');
}

std::int32_t coordinate(std::int64_t value, const std::string& where) {
    if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max()) {
        throw Error("", 0, where + ": coordinate " + std::to_string(value) + " does not fit a 32-bit GDSII integer");
    }
    return static_cast<std::int32_t>(value);
}

void xy_record(std::string& out, const std::vector<Point>& points, bool close, const std::string& where) {
    begin_record(out, record::xy, data::int4, 8 * (points.size() + (close ? 1 : 0)));
    for (const Point& p : points) {
        put32(out, static_cast<std::uint32_t>(coordinate(p.x, where)));
        put32(out, static_cast<std::uint32_t>(coordinate(p.y, where)));
    }
    if (close) {
        put32(out, static_cast<std::uint32_t>(coordinate(points.front().x, where)));
        put32(out, static_cast<std::uint32_t>(coordinate(points.front().y, where)));
    }
}

void check_layer(int value, const char* what, const std::string& where) {
    if (value < 0 || value > 65535) {
        throw Error("", 0, where + ": " + what + " " + std::to_string(value) + " is outside 0 to 65535");
    }
}

void check_name(const std::string& name, const std::string& where) {
    if (name.empty()) throw Error("", 0, where + ": empty name");
}

// reader

struct Record {
    std::uint8_t type = 0;
    std::size_t offset = 0;
    const std::uint8_t* data = nullptr;
    std::size_t size = 0;
};

std::string hex(unsigned value, int digits) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%0*x", digits, value);
    return text;
}

std::uint16_t get16(const std::uint8_t* p) { return static_cast<std::uint16_t>(p[0] << 8 | p[1]); }

std::int32_t get32(const std::uint8_t* p) {
    const std::uint32_t value = static_cast<std::uint32_t>(p[0]) << 24 | static_cast<std::uint32_t>(p[1]) << 16 |
                                static_cast<std::uint32_t>(p[2]) << 8 | static_cast<std::uint32_t>(p[3]);
    return static_cast<std::int32_t>(value);
}

class Reader {
public:
    Reader(std::string path, std::vector<std::uint8_t> bytes) : path_(std::move(path)), bytes_(std::move(bytes)) {}

    Library library() {
        Library library;
        expect(record::header, "HEADER at the start of the stream");
        optional(record::library_directory_size);
        optional(record::font_file_name);
        optional(record::library_security);
        expect(record::begin_library, "BGNLIB");
        library.name = ascii(expect(record::library_name, "LIBNAME"));
        optional(record::reference_libraries);
        optional(record::fonts);
        optional(record::attribute_table);
        optional(record::generations);
        if (optional(record::format) && next_is(record::mask)) {
            while (optional(record::mask)) {}
            expect(record::end_masks, "ENDMASKS");
        }
        const Record units = expect(record::units, "UNITS");
        library.user_unit = decode_real8(units.data);
        library.database_unit = decode_real8(units.data + 8);
        if (!(library.user_unit > 0) || !(library.database_unit > 0)) fail(units.offset, "UNITS are not positive");

        std::unordered_set<std::string> names;
        while (true) {
            const Record next = take();
            if (next.type == record::end_library) break;
            if (next.type != record::begin_structure) fail(next.offset, out_of_place(next, "BGNSTR or ENDLIB"));
            const std::size_t name_offset = position_;
            library.cells.push_back(structure());
            if (!names.insert(library.cells.back().name).second) {
                fail(name_offset, "structure '" + library.cells.back().name + "' is defined twice");
            }
        }
        // tape-era writers pad the stream with NULs to a whole block
        for (std::size_t i = position_; i < bytes_.size(); ++i) {
            if (bytes_[i] != 0) fail(i, "data after ENDLIB");
        }
        return library;
    }

private:
    [[noreturn]] void fail(std::size_t offset, const std::string& message) const {
        throw Error(path_, 0, "byte " + std::to_string(offset) + ": " + message);
    }

    static const char* name_of(std::uint8_t type) { return kinds()[type].name; }

    std::string out_of_place(const Record& found, const std::string& expected) const {
        return std::string(name_of(found.type)) + " record where " + expected + " was expected";
    }

    Record peek() const {
        const std::size_t at = position_;
        const std::size_t left = bytes_.size() - at;
        if (left == 0) fail(at, "stream ends before ENDLIB");
        if (left < 4) fail(at, "stream ends inside a record header");
        const std::size_t length = get16(&bytes_[at]);
        const std::uint8_t type = bytes_[at + 2];
        const std::uint8_t data_type = bytes_[at + 3];
        if (length < 4) fail(at, "record length " + std::to_string(length) + " is below 4");
        if (length % 2 != 0) fail(at, "record length " + std::to_string(length) + " is odd");
        if (length > left) {
            fail(at, "record of " + std::to_string(length) + " bytes runs past the end of the file (" +
                         std::to_string(left) + " bytes left)");
        }
        if (type >= record::count || !kinds()[type].name) fail(at, "unknown record type " + hex(type, 2));
        const Kind& kind = kinds()[type];
        if (data_type != kind.data_type) {
            fail(at, std::string(kind.name) + " record has data type " + hex(data_type, 2) + ", expected " +
                         hex(kind.data_type, 2));
        }
        const std::size_t size = length - 4;
        const std::size_t unit = value_size(kind.data_type);
        bool good = true;
        if (kind.values == 0) good = size == 0;
        else if (kind.values > 0) good = size == unit * static_cast<std::size_t>(kind.values);
        else if (kind.values == -2) good = size > 0 && size % (2 * unit) == 0;
        else good = size % unit == 0;
        if (!good) fail(at, std::string(kind.name) + " record has " + std::to_string(size) + " data bytes");
        return Record{type, at, bytes_.data() + at + 4, size};
    }

    Record take() {
        const Record next = peek();
        position_ = next.offset + 4 + next.size;
        return next;
    }

    bool next_is(std::uint8_t type) const { return peek().type == type; }

    Record expect(std::uint8_t type, const std::string& expected) {
        const Record next = take();
        if (next.type != type) fail(next.offset, out_of_place(next, expected));
        return next;
    }

    bool optional(std::uint8_t type) {
        if (!next_is(type)) return false;
        take();
        return true;
    }

    std::string ascii(const Record& r) const {
        std::size_t size = r.size;
        while (size > 0 && r.data[size - 1] == 0) --size;
        std::string text(reinterpret_cast<const char*>(r.data), size);
        if (text.find('\0') != std::string::npos) fail(r.offset, std::string(name_of(r.type)) + " string holds a NUL");
        return text;
    }

    std::string name(const Record& r) const {
        std::string text = ascii(r);
        if (text.empty()) fail(r.offset, std::string(name_of(r.type)) + " is empty");
        return text;
    }

    std::vector<Point> points(const Record& r) const {
        std::vector<Point> result(r.size / 8);
        for (std::size_t i = 0; i < result.size(); ++i) {
            result[i].x = get32(r.data + 8 * i);
            result[i].y = get32(r.data + 8 * i + 4);
        }
        return result;
    }

    Point single_point(const std::string& element) {
        const Record xy = expect(record::xy, "XY");
        if (xy.size != 8) fail(xy.offset, element + " XY holds " + std::to_string(xy.size / 8) + " points, expected 1");
        return points(xy).front();
    }

    void element_start() {
        optional(record::element_flags);
        optional(record::plex);
    }

    void element_end() {
        while (optional(record::property_attribute)) expect(record::property_value, "PROPVALUE");
        expect(record::end_element, "ENDEL");
    }

    Cell structure() {
        Cell cell;
        cell.name = name(expect(record::structure_name, "STRNAME"));
        optional(record::structure_class);
        while (true) {
            const Record next = take();
            switch (next.type) {
            case record::end_structure: return cell;
            case record::boundary: cell.boundaries.push_back(boundary()); break;
            case record::text: cell.texts.push_back(text()); break;
            case record::structure_reference: cell.references.push_back(reference()); break;
            case record::box: skip_box_or_node(record::boxtype, "BOXTYPE"); break;
            case record::node: skip_box_or_node(record::nodetype, "NODETYPE"); break;
            case record::path:
                fail(next.offset, "PATH element in structure '" + cell.name + "' is not supported");
            case record::array_reference:
                fail(next.offset, "AREF element in structure '" + cell.name + "' is not supported");
            default: fail(next.offset, out_of_place(next, "an element or ENDSTR"));
            }
        }
    }

    Boundary boundary() {
        Boundary b;
        element_start();
        b.layer = get16(expect(record::layer, "LAYER").data);
        b.datatype = get16(expect(record::datatype, "DATATYPE").data);
        const Record xy = expect(record::xy, "XY");
        b.points = points(xy);
        if (b.points.size() < 4) {
            fail(xy.offset, "BOUNDARY has " + std::to_string(b.points.size()) + " points, at least 4 are needed");
        }
        if (b.points.front().x != b.points.back().x || b.points.front().y != b.points.back().y) {
            fail(xy.offset, "BOUNDARY does not end on its first point");
        }
        b.points.pop_back();
        if (!has_three_distinct(b.points)) fail(xy.offset, "BOUNDARY has fewer than 3 distinct points");
        element_end();
        return b;
    }

    Text text() {
        Text t;
        element_start();
        t.layer = get16(expect(record::layer, "LAYER").data);
        t.texttype = get16(expect(record::texttype, "TEXTTYPE").data);
        optional(record::presentation);
        optional(record::pathtype);
        optional(record::width);
        // text orientation and size are not kept
        if (optional(record::transformation)) {
            optional(record::magnification);
            optional(record::angle);
        }
        t.at = single_point("TEXT");
        t.text = ascii(expect(record::string, "STRING"));
        element_end();
        return t;
    }

    Reference reference() {
        Reference r;
        element_start();
        r.cell = name(expect(record::reference_name, "SNAME"));
        if (next_is(record::transformation)) {
            const Record strans = take();
            const std::uint16_t bits = get16(strans.data);
            // absolute magnification or angle would change meaning under a parent transformation
            if (bits & 0x7fff) fail(strans.offset, "SREF STRANS " + hex(bits, 4) + " sets bits other than reflection");
            r.reflect_x = (bits & 0x8000) != 0;
            if (next_is(record::magnification)) {
                const Record mag = take();
                const double value = decode_real8(mag.data);
                if (value != 1.0) fail(mag.offset, "SREF magnification " + std::to_string(value) + " is not supported");
            }
            if (next_is(record::angle)) {
                const Record angle = take();
                r.angle = decode_real8(angle.data);
            }
        }
        r.at = single_point("SREF");
        element_end();
        return r;
    }

    void skip_box_or_node(std::uint8_t type_record, const std::string& type_name) {
        element_start();
        expect(record::layer, "LAYER");
        expect(type_record, type_name);
        expect(record::xy, "XY");
        element_end();
    }

    std::string path_;
    std::vector<std::uint8_t> bytes_;
    std::size_t position_ = 0;
};

}

std::array<std::uint8_t, 8> encode_real8(double value) {
    std::array<std::uint8_t, 8> bytes{};
    if (!std::isfinite(value)) throw Error("", 0, "GDSII real: value is not finite");
    if (value == 0) return bytes;
    int exponent2 = 0;
    const double fraction = std::frexp(std::fabs(value), &exponent2);
    // value = fraction * 2^exponent2 with fraction in [1/2, 1); base 16 wants mantissa in [1/16, 1)
    int exponent16 = exponent2 >= 0 ? (exponent2 + 3) / 4 : -(-exponent2 / 4);
    // 53 significant bits shifted left by 53 to 56 places, so the 56-bit mantissa is exact
    std::uint64_t mantissa = static_cast<std::uint64_t>(std::ldexp(fraction, 56 + exponent2 - 4 * exponent16));
    int biased = exponent16 + 64;
    if (biased > 127) throw Error("", 0, "GDSII real: " + std::to_string(value) + " is too large");
    if (biased < 0) {
        const int shift = -4 * biased;
        mantissa = shift >= 56 ? 0 : mantissa >> shift;
        biased = 0;
        if (mantissa == 0) return bytes;
    }
    bytes[0] = static_cast<std::uint8_t>((value < 0 ? 0x80 : 0) | biased);
    for (int i = 7; i >= 1; --i) {
        bytes[static_cast<std::size_t>(i)] = static_cast<std::uint8_t>(mantissa & 0xff);
        mantissa >>= 8;
    }
    return bytes;
}

double decode_real8(const std::uint8_t* bytes) {
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i) mantissa = mantissa << 8 | bytes[i];
    const int exponent = (bytes[0] & 0x7f) - 64;
    const double magnitude = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (bytes[0] & 0x80) ? -magnitude : magnitude;
}

std::string serialize(const Library& library) {
    check_name(library.name, "GDS library");
    if (!(library.user_unit > 0) || !(library.database_unit > 0)) {
        throw Error("", 0, "GDS library '" + library.name + "': units must be positive");
    }
    std::string out;
    int2_record(out, record::header, 600);
    int2_record(out, record::begin_library, timestamp);
    ascii_record(out, record::library_name, library.name, "GDS library name");
    real8_record(out, record::units, {library.user_unit, library.database_unit});

    std::unordered_set<std::string> names;
    for (const Cell& cell : library.cells) {
        const std::string where = "GDS cell '" + cell.name + "'";
        check_name(cell.name, where);
        if (!names.insert(cell.name).second) throw Error("", 0, where + " is defined twice");
        int2_record(out, record::begin_structure, timestamp);
        ascii_record(out, record::structure_name, cell.name, where);

        for (std::size_t i = 0; i < cell.boundaries.size(); ++i) {
            const Boundary& b = cell.boundaries[i];
            const std::string shape = where + " boundary " + std::to_string(i) + " on " + std::to_string(b.layer) +
                                      "/" + std::to_string(b.datatype);
            check_layer(b.layer, "layer", shape);
            check_layer(b.datatype, "datatype", shape);
            if (b.points.size() > max_boundary_points) {
                throw Error("", 0, shape + ": " + std::to_string(b.points.size()) + " points, GDSII allows " +
                                       std::to_string(max_boundary_points));
            }
            if (!has_three_distinct(b.points)) throw Error("", 0, shape + ": fewer than 3 distinct points");
            if (b.points.front().x == b.points.back().x && b.points.front().y == b.points.back().y) {
                throw Error("", 0, shape + ": the first point is repeated at the end");
            }
            empty_record(out, record::boundary);
            int2_record(out, record::layer, b.layer);
            int2_record(out, record::datatype, b.datatype);
            xy_record(out, b.points, true, shape);
            empty_record(out, record::end_element);
        }

        for (std::size_t i = 0; i < cell.texts.size(); ++i) {
            const Text& t = cell.texts[i];
            const std::string shape = where + " text '" + t.text + "'";
            check_layer(t.layer, "layer", shape);
            check_layer(t.texttype, "texttype", shape);
            empty_record(out, record::text);
            int2_record(out, record::layer, t.layer);
            int2_record(out, record::texttype, t.texttype);
            // vertical centre (bits 12-13 = 1), horizontal centre (bits 14-15 = 1)
            bits_record(out, record::presentation, 0x0005);
            xy_record(out, {t.at}, false, shape);
            ascii_record(out, record::string, t.text, shape);
            empty_record(out, record::end_element);
        }

        for (const Reference& r : cell.references) {
            const std::string shape = where + " reference to '" + r.cell + "'";
            check_name(r.cell, shape);
            if (!std::isfinite(r.angle)) throw Error("", 0, shape + ": angle is not finite");
            empty_record(out, record::structure_reference);
            ascii_record(out, record::reference_name, r.cell, shape);
            if (r.reflect_x || r.angle != 0) {
                bits_record(out, record::transformation, r.reflect_x ? 0x8000 : 0);
                if (r.angle != 0) real8_record(out, record::angle, {r.angle});
            }
            xy_record(out, {r.at}, false, shape);
            empty_record(out, record::end_element);
        }
        empty_record(out, record::end_structure);
    }
    empty_record(out, record::end_library);
    return out;
}

void write(const Library& library, const std::string& path) {
    std::string stream;
    try {
        stream = serialize(library);
    } catch (const Error& e) {
        throw Error(path, 0, e.what());
    }
    write_file_atomically(path, stream);
}

Library read(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path, 0, "cannot open GDS file");
    std::vector<std::uint8_t> bytes;
    // libstdc++ throws from the stream buffer when the path is a folder
    try {
        bytes.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    } catch (const std::exception&) {
        throw Error(path, 0, "cannot read GDS file");
    }
    if (in.bad()) throw Error(path, 0, "cannot read GDS file");
    return Reader(path, std::move(bytes)).library();
}

}
