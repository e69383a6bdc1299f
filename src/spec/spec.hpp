#pragma once

#include <map>
#include <string>
#include <vector>

namespace aslew::spec {

struct Kit {
    std::string name;
    std::string rules;
    std::string layers;
    std::string pad_lef;
    std::string pad_cell;
};

// lengths in micrometres as written; the geometry converts them to nm on the kit's grid
struct Template {
    double pad_pitch = 0;
    int slices_per_pad = 0;
    double slice_pitch = 0;
    double slice_height = 0;
    double rail_width = 0;
    double nwell_bottom = 0;
    double nwell_top = 0;
    double nwell_side_overhang = 0;
    double psd_bottom = 0;
    double psd_top = 0;
    double psd_tap_half_height = 0;
    double tap_half_height = 0;
    std::string site;
    double tap_distance = 0;
    double tap_row_end = 0;
    std::string tap_rule;
    double vertical_track_pitch = 0;
    double vertical_track_offset = 0;
    double horizontal_track_pitch = 0;
    double horizontal_track_offset = 0;
    std::string driver_well_keepout_rule;
    double guard_ring_space = 0;
    std::string guard_ring_space_rule;
    double vssd_strap_centre = 0;
    double vddd_strap_centre = 0;
    double driver_strap_width = 0;
};

struct Driver {
    double beta = 0;
};

// the weighted output segments of the driver; lengths in micrometres
struct Segment {
    double unit_width = 0;
    std::vector<int> weights;
    double pad_strap_width = 0;
    double vddd_decoupling_pf = 0;
    double vdd_decoupling_pf = 0;
};

struct Load {
    double bond_inductance_nh = 0;
    double bond_resistance_ohm = 0;
    double board_capacitance_pf = 0;
    double data_rate_mbps = 0;
};

struct Spec {
    std::string path;
    std::map<std::string, int> lines;  // table.key to its line in the file
    Kit kit;
    Template slice;
    Driver driver;
    Segment segment;
    Load load;
};

struct Range {
    std::string key;  // table.key
    double min;
    double max;
    bool integer;
};

// the numeric keys with their accepted ranges, in file order
const std::vector<Range>& ranges();

// kits whose layer map and rule table the program knows
const std::vector<std::string>& supported_kits();

Spec load(const std::string& path);

// the line of table.key, or 0
int line(const Spec& spec, const std::string& key);

// expands $PDK_ROOT and other $NAME variables from the environment
std::string expand(const std::string& text, const std::string& file, int line);

}
