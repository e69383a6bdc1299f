#pragma once

#include "geom/layers.hpp"
#include "geom/region.hpp"
#include "geom/rules.hpp"
#include "spec/spec.hpp"
#include "sym/sym.hpp"

#include <map>
#include <string>
#include <vector>

namespace aslew::sym {

struct Label {
    std::string net;
    int x = 0;
    int y = 0;
    std::string layer = "Metal1.text";
};

struct PortView {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    // drawn GatPoly over Activ, and Activ beside a gate under a contact of the net, in nm2
    long long gate_area = 0;
    long long diffusion_area = 0;
};

struct Slice {
    std::string name;
    std::string lef_class;  // CORE, CORE WELLTAP for the tap cell, CORE SPACER for a slice with no signal, BLOCK
    int width = 0;
    int height = 0;
    std::map<std::string, geom::Region> layers;  // by kit layer name, merged
    // conducting shapes by layer and net, for the short check and the LEF
    std::map<std::string, std::map<std::string, geom::Region>> nets;
    std::vector<PortView> ports;
    std::vector<Label> labels;
};

// the template numbers in nm, checked against the kit's grid and rules
struct Template {
    int pitch = 0;
    int height = 0;
    int rail_width = 0;
    int nwell_bottom = 0;
    int nwell_top = 0;
    int nwell_overhang = 0;
    int psd_bottom = 0;
    int psd_top = 0;
    int psd_tap_half = 0;
    int tap_half = 0;
    int vertical_pitch = 0;
    int vertical_offset = 0;
    int horizontal_pitch = 0;
    int horizontal_offset = 0;
    int tap_distance = 0;
    int tap_row_end = 0;
    std::string site;
};

Template make_template(const spec::Spec& spec, const geom::Rules& rules);

Slice compile(const Source& source, const Template& slice, const geom::Rules& rules);

// grows each net's shapes on the layer by half the space and shrinks them back, filling notches no
// wider than the space, and remakes the layer from the nets
void close_notches(Slice& slice, const std::string& layer, int space);

// "nets A and B touch on LAYER" for the first two nets whose shapes touch, or empty
std::string first_short(const Slice& slice);

}
