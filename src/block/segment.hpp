#pragma once

#include "geom/rules.hpp"
#include "spec/spec.hpp"
#include "sym/compile.hpp"

namespace aslew::block {

// asseg_w<fingers>: the output segment of the driver with its predriver, on VDDD and VSSD, as a block
// of whole slice rows and tracks
sym::Slice segment(int fingers, const spec::Spec& spec, const sym::Template& slice, const geom::Rules& rules);

}
