#include "block/segment.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace aslew::block {

namespace {

using geom::Rect;
using geom::Region;

// a diffusion or gate column, with the net of the nmos and of the pmos row
struct Column {
    bool gate = false;
    std::string n, p;
};

struct Island {
    std::string kind;  // inverter, nor, nand, output
    std::vector<Column> columns;
    int x = 0;  // centre of column 0
    int nmos_width = 0, pmos_width = 0;
};

// Each pattern is one group of diffusion, gate, diffusion, ...; groups alternate with their mirror image
// and share their end diffusions, so every group begins where the one before it ends.
std::vector<Column> repeat(const std::vector<Column>& group, int count) {
    std::vector<Column> out;
    for (int k = 0; k < count; ++k) {
        std::vector<Column> g = group;
        if (k % 2) std::reverse(g.begin(), g.end());
        if (!out.empty()) {
            if (out.back().n != g.front().n || out.back().p != g.front().p) throw Error("", 0, "segment groups do not share their ends");
            g.erase(g.begin());
        }
        out.insert(out.end(), g.begin(), g.end());
    }
    return out;
}

Column diffusion(const std::string& n, const std::string& p) { return {false, n, p}; }
Column gate_column(const std::string& n, const std::string& p) { return {true, n, p}; }

class Segment {
public:
    Segment(int fingers, const spec::Spec& spec, const sym::Template& slice, const geom::Rules& rules)
        : fingers_(fingers), spec_(spec), slice_(slice), rules_(rules) {
        const auto r = [&](const char* name) { return static_cast<int>(rules_.nm(name)); };
        grid_ = static_cast<int>(rules_.grid());
        length_ = r("Gat_a");
        contact_ = r("Cnt_a");
        contact_space_ = r("Cnt_b");
        active_enclosure_ = r("Cnt_c");
        poly_enclosure_ = r("Cnt_d");
        contact_to_active_ = r("Cnt_e");
        contact_to_gate_ = r("Cnt_f");
        endcap_ = r("Gat_c");
        metal1_space_ = r("M1_b");
        metal1_endcap_ = r("M1_c1");
        via_ = r("V1_a");
        via_space_ = r("V1_b");
        via_side_ = r("V1_c");
        via_end_ = r("V1_c1");
        metal_width_ = r("Mn_a");
        metal_space_ = r("Mn_b");
        wide_space_ = r("Mn_e");
        upper_via_ = r("Vn_a");
        upper_via_space_ = r("Vn_b");
        upper_via_end_ = r("Vn_c1");
        nwell_tie_enclosure_ = r("NW_e");
        nwell_to_ptap_ = std::max(r("NW_f"), r("NW_d"));
        psd_over_pfet_ = r("pSD_i");
        psd_over_ptap_ = std::max(r("pSD_c1"), r("Cnt_g2") - r("Cnt_c"));
        keepout_ = r(spec_.slice.driver_well_keepout_rule.c_str());
        guard_ = nm(spec_.slice.guard_ring_space, "template.guard_ring_space");
        step_ = length_ / 2 + contact_to_gate_ + contact_ / 2;
        end_ = contact_ / 2 + active_enclosure_;
        ring_ = contact_ + 2 * active_enclosure_;
        nmos_ = nm(spec_.segment.unit_width, "segment.unit_width");
        pmos_ = nm(spec_.segment.unit_width * spec_.driver.beta, "segment.unit_width times driver.beta");
        line_ = via_ + 2 * via_side_;
        line_pitch_ = std::max(metal_width_, line_) + std::max(metal_space_, metal1_space_);
        // The template's well reaches past a neighbouring slice's side. Above and below, a neighbouring
        // row meets the block's VSS rail with its own, so its well begins nwell_bottom away.
        side_keepout_ = keepout_ + slice_.nwell_overhang;
        edge_keepout_ = std::max(0, keepout_ - slice_.nwell_bottom);
    }

    sym::Slice run() {
        out_.name = "asseg_w" + std::to_string(fingers_);
        out_.lef_class = "BLOCK";
        islands();
        heights();
        widths();
        for (const Island& island : islands_) draw_island(island);
        bands();
        outer_lines();
        rings();
        straps();
        pad();
        edges();
        sym::close_notches(out_, "Metal1.drawing", metal1_space_);
        sym::close_notches(out_, "Metal2.drawing", metal_space_);
        if (const std::string touch = sym::first_short(out_); !touch.empty()) throw Error("", 0, out_.name + ": " + touch);
        ports();
        return out_;
    }

private:
    int nm(double micrometres, const std::string& what) const {
        return static_cast<int>(geom::to_nm(micrometres, grid_, what));
    }
    int up(int value) const { return (value + grid_ - 1) / grid_ * grid_; }
    int down(int value) const { return value / grid_ * grid_; }

    void draw(const std::string& layer, const Rect& r) { geom::add(out_.layers[layer], r); }
    void draw(const std::string& layer, const std::string& net, const Rect& r) {
        draw(layer, r);
        geom::add(out_.nets[layer][net], r);
    }

    // the predriver of one fingers per two output fingers, at half the unit width, then the output
    void islands() {
        const int half = fingers_ / 2;
        const int inverters = (fingers_ + 7) / 8;
        const std::string n_source = "VSSD", p_source = "VDDD";
        islands_.push_back({"inverter",
                            repeat({diffusion(n_source, p_source), gate_column("EN", "EN"), diffusion("ENB", "ENB")}, inverters), 0,
                            nmos_ / 2, pmos_ / 2});
        islands_.push_back({"nor",
                            repeat({diffusion(n_source, p_source), gate_column("D", "D"), diffusion("NG", "Y"), gate_column("ENB", "ENB"),
                                    diffusion(n_source, "NG")},
                                   half),
                            0, nmos_ / 2, pmos_ / 2});
        islands_.push_back({"nand",
                            repeat({diffusion("PG", "PG"), gate_column("EN", "D"), diffusion("X", p_source), gate_column("D", "EN"),
                                    diffusion(n_source, "PG")},
                                   half),
                            0, nmos_ / 2, pmos_ / 2});
        islands_.push_back({"output",
                            repeat({diffusion(n_source, p_source), gate_column("NG", "PG"), diffusion("PAD", "PAD")}, fingers_), 0,
                            nmos_, pmos_});
    }

    // Rows are counted from the block's bottom edge. The nmos sit under the VSSD strap of row 1 and the
    // pmos over the VDDD strap of row 2, so that every source reaches its strap straight up or down.
    void heights() {
        const int h = slice_.height;
        const int strap = nm(spec_.slice.driver_strap_width, "template.driver_strap_width");
        const int vssd = nm(spec_.slice.vssd_strap_centre, "template.vssd_strap_centre");
        const int vddd = nm(spec_.slice.vddd_strap_centre, "template.vddd_strap_centre");
        strap_width_ = strap;
        vssd_centre_ = vssd;
        vddd_centre_ = vddd;
        nmos_top_ = vssd + strap / 2 + h;
        pmos_bottom_ = vddd + strap / 2 + 2 * h - pmos_ / 2;
        if (nmos_ / 2 < strap || pmos_ / 2 < strap) {
            throw Error(spec_.path, spec::line(spec_, "segment.unit_width"),
                        "segment.unit_width gives predriver devices narrower than the driver straps");
        }

        // inner bands: the output gates' poly bar and the predriver outputs' Metal1 line
        band_contact_ = std::max(contact_to_active_, metal1_space_ - (active_enclosure_ - metal1_endcap_) + (line_ - contact_) / 2);
        const int line_half = line_ / 2;
        nmos_line_ = nmos_top_ + band_contact_ + contact_ / 2;
        pmos_line_ = pmos_bottom_ - band_contact_ - contact_ / 2;

        // guard rings between the rows
        ptap_inner_ = std::max({nmos_top_ + guard_, nmos_line_ + line_half + metal1_space_,
                                nmos_line_ + contact_ / 2 + contact_to_active_});
        const int nwell_bottom = ptap_inner_ + ring_ + nwell_to_ptap_;
        ntap_inner_ = nwell_bottom + nwell_tie_enclosure_ + ring_;
        const int needed = std::max({ntap_inner_ + guard_, ntap_inner_ + metal1_space_ + line_half + (pmos_bottom_ - pmos_line_)});
        if (pmos_bottom_ < needed) {
            throw Error(spec_.path, spec::line(spec_, "template.vddd_strap_centre"),
                        "the segment's rows leave " + significant((pmos_bottom_ - nmos_top_) / 1000.0, 6) +
                            " um between nmos and pmos, less than the " + significant((needed - nmos_top_) / 1000.0, 6) +
                            " um its guard rings need");
        }

        // outer bands: predriver gate contacts, then the Metal2 lines of the inputs
        nmos_outer_ = nmos_top_ - nmos_ / 2;
        pmos_outer_ = pmos_bottom_ + pmos_ / 2;
        // a vertical Metal1 stub leaves each contact here, so its endcap counts towards the strips' space
        outer_contact_ = std::max(contact_to_active_, metal1_space_ - (active_enclosure_ - metal1_endcap_) + metal1_endcap_);
        const int first_line = outer_contact_ + contact_ + metal1_endcap_ + metal1_space_ + line_half;
        for (int k = 0; k < 4; ++k) {
            nmos_lines_[k] = nmos_outer_ - first_line - k * line_pitch_;
            pmos_lines_[k] = pmos_outer_ + first_line + k * line_pitch_;
        }
        const int via_half = via_ / 2 + via_end_;
        ptap_outer_ = std::min(nmos_top_ - nmos_ - guard_, nmos_lines_[2] - via_half - metal1_space_);
        ntap_outer_ = std::max(pmos_bottom_ + pmos_ + guard_, pmos_lines_[3] + via_half + metal1_space_);
        if (ptap_outer_ - ring_ < slice_.rail_width / 2 + metal1_space_) {
            throw Error(spec_.path, spec::line(spec_, "segment.unit_width"), "the segment's nmos guard ring reaches the VSS rail");
        }
        const auto [band_low, band_high] = pad_band(0);
        if (band_high - band_low < metal_width_) {
            throw Error(spec_.path, spec::line(spec_, "template.vddd_strap_centre"),
                        "the driver straps leave no Metal3 band for PAD between them");
        }
        nwell_top_ = ntap_outer_ + ring_ + nwell_tie_enclosure_;
        rows_ = (nwell_top_ + edge_keepout_ + h - 1) / h;
        out_.height = rows_ * h;
    }

    void widths() {
        // D and EN come down the left margin, VSS joins the rails on the right
        enable_x_ = 2 * metal_width_ + metal_space_;
        data_x_ = enable_x_ + line_pitch_;
        ring_left_ = std::max(side_keepout_ + nwell_tie_enclosure_, data_x_ + metal_width_);
        int x = ring_left_ + ring_ + guard_ + psd_over_pfet_ + end_;
        for (Island& island : islands_) {
            island.x = x;
            // a contacted pitch of field between islands
            x = column_x(island, island.columns.size() - 1) + 2 * end_ + 2 * step_;
        }
        const Island& last = islands_.back();
        const int active_right = last.x + static_cast<int>(last.columns.size() - 1) * step_ + end_;
        ring_right_ = active_right + psd_over_pfet_ + guard_;
        const int nwell_right = ring_right_ + ring_ + nwell_tie_enclosure_;
        const int pitch = slice_.pitch;
        out_.width = (nwell_right + side_keepout_ + pitch - 1) / pitch * pitch;
        pad_right_ = out_.width - (nwell_right + side_keepout_ - active_right);
        vss_x_ = out_.width - enable_x_;
    }

    int column_x(const Island& island, size_t k) const { return island.x + static_cast<int>(k) * step_; }

    // contacts along y in [low, high], centred on the grid
    std::vector<int> contact_centres(int low, int high) const {
        const int span = high - low;
        const int count = (span - contact_) / (contact_ + contact_space_) + 1;
        const int used = count * contact_ + (count - 1) * contact_space_;
        const int start = down(low + (span - used) / 2);
        std::vector<int> out;
        for (int k = 0; k < count; ++k) out.push_back(start + contact_ / 2 + k * (contact_ + contact_space_));
        return out;
    }

    // Via1 (or Via2) cuts along a vertical Metal2 between low and high, skipping the windows of others
    std::vector<int> cuts(int low, int high, int size, int space, const std::vector<std::pair<int, int>>& keep_out = {}) const {
        std::vector<int> out;
        for (int y = low + size / 2; y + size / 2 <= high; y += size + space) {
            bool clear = true;
            for (const auto& [a, b] : keep_out) clear = clear && (y + size / 2 + space <= a || y - size / 2 - space >= b);
            if (clear) out.push_back(y);
        }
        return out;
    }

    // A Via1 with its landings along vertical wires, or along a horizontal Metal2 line (outer lines) or a
    // horizontal Metal1 line (inner bands)
    enum class Along { vertical, metal2_line, metal1_line };
    void via1(const std::string& net, int x, int y, Along along = Along::vertical) {
        draw("Via1.drawing", geom::rect(x - via_ / 2, y - via_ / 2, x + via_ / 2, y + via_ / 2));
        if (along == Along::metal1_line) {
            draw("Metal1.drawing", net, geom::rect(x - via_ / 2 - via_end_, y - via_ / 2 - via_side_, x + via_ / 2 + via_end_, y + via_ / 2 + via_side_));
        } else {
            draw("Metal1.drawing", net, geom::rect(x - via_ / 2 - via_side_, y - via_ / 2 - via_end_, x + via_ / 2 + via_side_, y + via_ / 2 + via_end_));
        }
        if (along == Along::metal2_line) {
            draw("Metal2.drawing", net, geom::rect(x - via_ / 2 - via_end_, y - metal_width_ / 2, x + via_ / 2 + via_end_, y + metal_width_ / 2));
        } else {
            draw("Metal2.drawing", net, geom::rect(x - metal_width_ / 2, y - via_ / 2 - via_end_, x + metal_width_ / 2, y + via_ / 2 + via_end_));
        }
    }

    // an upper via between Metal2 and Metal3 (2) or Metal3 and Metal4 (3), on a vertical Metal2 or under
    // a wide Metal4
    void upper_via(int level, const std::string& net, int x, int y) {
        const std::string cut = "Via" + std::to_string(level) + ".drawing";
        const std::string below = "Metal" + std::to_string(level) + ".drawing";
        const std::string above = "Metal" + std::to_string(level + 1) + ".drawing";
        const int h = upper_via_ / 2;
        draw(cut, geom::rect(x - h, y - h, x + h, y + h));
        const int side = std::max(metal_width_ / 2, h + static_cast<int>(rules_.nm("Vn_c")));
        draw(below, net, geom::rect(x - side, y - h - upper_via_end_, x + side, y + h + upper_via_end_));
        draw(above, net, geom::rect(x - h - upper_via_end_, y - side, x + h + upper_via_end_, y + side));
    }

    void draw_island(const Island& island) {
        const Rect n_active = geom::rect(island.x - end_, nmos_top_ - island.nmos_width,
                                         column_x(island, island.columns.size() - 1) + end_, nmos_top_);
        const Rect p_active = geom::rect(island.x - end_, pmos_bottom_, column_x(island, island.columns.size() - 1) + end_,
                                         pmos_bottom_ + island.pmos_width);
        draw("Activ.drawing", n_active);
        draw("Activ.drawing", p_active);
        const bool output = island.kind == "output";
        for (size_t k = 0; k < island.columns.size(); ++k) {
            const Column& c = island.columns[k];
            const int x = column_x(island, k);
            if (c.gate) {
                gate(x, c.n, true, island, output);
                gate(x, c.p, false, island, output);
                gates_.push_back({x, c.n, true, island.nmos_width});
                gates_.push_back({x, c.p, false, island.pmos_width});
                continue;
            }
            diffusion_column(x, c.n, true, island);
            diffusion_column(x, c.p, false, island);
        }
    }

    struct Gate {
        int x = 0;
        std::string net;
        bool nmos = true;
        int width = 0;
    };

    // an output gate joins the bar of the inner band; a predriver gate gets its own contact in the outer band
    void gate(int x, const std::string& net, bool nmos, const Island& island, bool output) {
        const int half = length_ / 2;
        const int width = nmos ? island.nmos_width : island.pmos_width;
        const int inner = nmos ? nmos_top_ : pmos_bottom_;
        const int outer = nmos ? nmos_top_ - width : pmos_bottom_ + width;
        const int sign = nmos ? 1 : -1;  // towards the inner band
        const int pad = contact_ / 2 + poly_enclosure_;
        if (output) {
            const int bar = (nmos ? nmos_line_ : pmos_line_);
            draw("GatPoly.drawing", net, geom::rect(x - half, outer - sign * endcap_, x + half, bar));
            return;
        }
        const int centre = outer - sign * (outer_contact_ + contact_ / 2);
        draw("GatPoly.drawing", net, geom::rect(x - half, inner + sign * endcap_, x + half, centre));
        draw("GatPoly.drawing", net, geom::rect(x - pad, centre - pad, x + pad, centre + pad));
        draw("Cont.drawing", net, geom::rect(x - contact_ / 2, centre - contact_ / 2, x + contact_ / 2, centre + contact_ / 2));
        // Metal1 from the contact to the Via1 on its input line
        const int line = line_y(net, nmos);
        const int top = std::max(centre + contact_ / 2 + metal1_endcap_, line + via_ / 2 + via_end_);
        const int bottom = std::min(centre - contact_ / 2 - metal1_endcap_, line - via_ / 2 - via_end_);
        draw("Metal1.drawing", net, geom::rect(x - line_ / 2, bottom, x + line_ / 2, top));
        via1(net, x, line, Along::metal2_line);
        note_line(net, nmos, x);
    }

    int line_index(const std::string& net, bool nmos) const {
        // nmos side from the devices outwards: ENB or X, D, EN; pmos side: Y, ENB, D, EN
        if (nmos) {
            if (net == "ENB" || net == "X") return 0;
            if (net == "D") return 1;
            if (net == "EN") return 2;
        } else {
            if (net == "Y") return 0;
            if (net == "ENB") return 1;
            if (net == "D") return 2;
            if (net == "EN") return 3;
        }
        throw Error("", 0, "segment: no input line for " + net);
    }

    int line_y(const std::string& net, bool nmos) const {
        return nmos ? nmos_lines_[line_index(net, nmos)] : pmos_lines_[line_index(net, nmos)];
    }

    void note_line(const std::string& net, bool nmos, int x) {
        auto& span = (nmos ? nmos_spans_ : pmos_spans_)[net];
        if (span.first == 0 && span.second == 0) span = {x, x};
        span.first = std::min(span.first, x);
        span.second = std::max(span.second, x);
    }

    void diffusion_column(int x, const std::string& net, bool nmos, const Island& island) {
        const int width = nmos ? island.nmos_width : island.pmos_width;
        const int low = nmos ? nmos_top_ - width : pmos_bottom_;
        const int high = low + width;
        const std::vector<int> ys = contact_centres(low + active_enclosure_, high - active_enclosure_);
        for (int y : ys) draw("Cont.drawing", net, geom::rect(x - contact_ / 2, y - contact_ / 2, x + contact_ / 2, y + contact_ / 2));
        int bottom = ys.front() - contact_ / 2 - metal1_endcap_;
        int top = ys.back() + contact_ / 2 + metal1_endcap_;
        // predriver outputs reach their line in the inner band on Metal1
        if (nmos && net == "NG") top = nmos_line_ + line_ / 2;
        if (!nmos && net == "PG") bottom = pmos_line_ - line_ / 2;
        draw("Metal1.drawing", net, geom::rect(x - line_ / 2, bottom, x + line_ / 2, top));
        if (nmos && net == "NG") note_band(true, x);
        if (!nmos && net == "PG") note_band(false, x);

        const int strip_low = ys.front() - contact_ / 2 - metal1_endcap_, strip_high = ys.back() + contact_ / 2 + metal1_endcap_;
        const bool output = island.kind == "output";
        const int landing = via_ + 2 * via_end_, gap = via_space_ - 2 * via_end_;
        const int upper_landing = upper_via_ + 2 * upper_via_end_, upper_gap = upper_via_space_ - 2 * upper_via_end_;
        if (net == "VSSD" || net == "VDDD") {
            // Via2 to the strap, Via1 beside it on the strip, never stacked
            const int strap_low = (nmos ? vssd_centre_ + slice_.height : vddd_centre_ + 2 * slice_.height) - strap_width_ / 2;
            const int strap_high = strap_low + strap_width_;
            std::vector<int> lower, upper;
            if (nmos) {
                // clear of a Via1 that the same column may hold on the NG line
                const int limit = std::min(strap_high, nmos_line_ - via_ / 2 - via_end_ - metal_space_);
                if (output) {
                    lower = cuts(strip_low, strap_low, landing, gap);
                    upper = cuts(strap_low, limit, upper_landing, upper_gap);
                } else {
                    lower = {strip_low + landing / 2};
                    upper = {limit - upper_landing / 2};
                }
            } else if (output) {
                lower = cuts(strap_high, strip_high, landing, gap);
                upper = cuts(strap_low, strap_high, upper_landing, upper_gap);
            } else {
                lower = {strip_low + landing / 2};
                upper = {strap_high - upper_landing / 2};
            }
            if (lower.empty() || upper.empty()) throw Error("", 0, out_.name + ": no room for the vias of a source at x " + std::to_string(x));
            for (int y : lower) {
                for (int v : upper) {
                    if (std::abs(y - v) < (via_ + upper_via_) / 2) throw Error("", 0, out_.name + ": a Via1 would stack on a Via2 at x " + std::to_string(x));
                }
                via1(net, x, y);
            }
            for (int y : upper) upper_via(2, net, x, y);
            const int a = std::min(lower.front(), upper.front()) - landing / 2;
            const int b = std::max(lower.back(), upper.back()) + landing / 2;
            draw("Metal2.drawing", net, geom::rect(x - metal_width_ / 2, a, x + metal_width_ / 2, b));
            return;
        }
        if (net == "PAD") {
            if (nmos) pad_columns_.push_back(x);
            std::vector<std::pair<int, int>> keep;
            for (int row = 0; row < rows_; ++row) {
                const int centre = (pad_band(row).first + pad_band(row).second) / 2;
                keep.push_back({centre - upper_via_ / 2, centre + upper_via_ / 2});
            }
            for (int y : cuts(strip_low, strip_high, landing, gap, keep)) via1(net, x, y);
            return;
        }
        if (nmos && net == "NG") return;
        if (!nmos && net == "PG") return;
        // signals leave on Metal2: PG and the pmos NG to the other row's band, X and Y to their lines, and
        // the inverter's ENB to the ENB lines of both sides
        const bool upward = (nmos && net == "PG") || (!nmos && net == "Y");
        const int from = upward ? strip_high - landing / 2 : strip_low + landing / 2;
        via1(net, x, from);
        int a = from, b = from;
        if (net == "PG") {
            via1(net, x, pmos_line_, Along::metal1_line);
            note_band(false, x);
            b = pmos_line_;
        } else if (net == "NG") {
            via1(net, x, nmos_line_, Along::metal1_line);
            note_band(true, x);
            a = nmos_line_;
        } else if (net == "X" || net == "Y") {
            note_line(net, nmos, x);
            (upward ? b : a) = line_y(net, nmos);
        } else if (net == "ENB") {
            // one Metal2 from the nmos side's line to the pmos side's, which the pmos drain meets on the way
            if (!nmos) return;
            note_line(net, true, x);
            note_line(net, false, x);
            a = line_y(net, true);
            b = line_y(net, false);
        } else {
            throw Error("", 0, out_.name + ": no route for " + net);
        }
        draw("Metal2.drawing", net, geom::rect(x - metal_width_ / 2, a - metal_width_ / 2, x + metal_width_ / 2, b + metal_width_ / 2));
    }

    void note_band(bool nmos, int x) {
        auto& span = nmos ? nmos_band_ : pmos_band_;
        if (span.first == 0 && span.second == 0) span = {x, x};
        span.first = std::min(span.first, x);
        span.second = std::max(span.second, x);
    }

    // the free Metal3 band between a row's VSSD and VDDD straps
    std::pair<int, int> pad_band(int row) const {
        const int base = row * slice_.height;
        const int low = base + vssd_centre_ + strap_width_ / 2 + wide_space_;
        const int high = base + vddd_centre_ - strap_width_ / 2 - wide_space_;
        return {low, high};
    }

    // the output gates' poly bars, and the Metal1 lines of NG and PG from the predriver to the last gate
    void bands() {
        const Island& output = islands_.back();
        const int first = output.x + step_, last = column_x(output, output.columns.size() - 2);
        const int pad = contact_ / 2 + poly_enclosure_;
        for (const bool nmos : {true, false}) {
            const std::string net = nmos ? "NG" : "PG";
            const int y = nmos ? nmos_line_ : pmos_line_;
            draw("GatPoly.drawing", net, geom::rect(first - pad, y - pad, last + pad, y + pad));
            for (size_t k = 1; k < output.columns.size(); k += 2) {
                const int x = column_x(output, k);
                draw("Cont.drawing", net, geom::rect(x - contact_ / 2, y - contact_ / 2, x + contact_ / 2, y + contact_ / 2));
            }
            const auto& span = nmos ? nmos_band_ : pmos_band_;
            draw("Metal1.drawing", net, geom::rect(span.first - line_ / 2 - metal1_endcap_, y - line_ / 2, last + contact_ / 2 + metal1_endcap_, y + line_ / 2));
        }
    }

    // the input lines of each side, and D and EN down the left margin, where they are pins
    void outer_lines() {
        for (const bool nmos : {true, false}) {
            for (const auto& [net, span] : nmos ? nmos_spans_ : pmos_spans_) {
                const int y = line_y(net, nmos);
                int left = span.first - via_ / 2 - via_side_;
                if (net == "D") left = data_x_ - metal_width_ / 2;
                if (net == "EN") left = enable_x_ - metal_width_ / 2;
                const int right = span.second + via_ / 2 + via_side_;
                draw("Metal2.drawing", net, geom::rect(left, y - metal_width_ / 2, right, y + metal_width_ / 2));
            }
        }
        for (const auto& [net, x] : {std::pair<std::string, int>{"D", data_x_}, {"EN", enable_x_}}) {
            const int low = line_y(net, true) - metal_width_ / 2, high = line_y(net, false) + metal_width_ / 2;
            const Rect r = geom::rect(x - metal_width_ / 2, low, x + metal_width_ / 2, high);
            draw("Metal2.drawing", net, r);
            draw("Metal2.pin", r);
            label(net, "Metal2.text", r);
        }
    }

    void label(const std::string& net, const std::string& layer, const Rect& r) {
        out_.labels.push_back({net, down((boost::polygon::xl(r) + boost::polygon::xh(r)) / 2),
                               down((boost::polygon::yl(r) + boost::polygon::yh(r)) / 2), layer});
    }

    void ring(const std::string& net, int left, int bottom, int right, int top) {
        Region ring;
        geom::add(ring, geom::rect(left, bottom, right, bottom + ring_));
        geom::add(ring, geom::rect(left, top - ring_, right, top));
        geom::add(ring, geom::rect(left, bottom, left + ring_, top));
        geom::add(ring, geom::rect(right - ring_, bottom, right, top));
        for (const Rect& r : geom::rectangles(ring)) {
            draw("Activ.drawing", r);
            draw("Metal1.drawing", net, r);
        }
        // contacts along each side, clear of the corners
        const int in = active_enclosure_;
        auto row = [&](int a, int b, int c, bool horizontal) {
            for (int v : contact_centres(a + in, b - in)) {
                const Rect cut = horizontal ? geom::rect(v - contact_ / 2, c - contact_ / 2, v + contact_ / 2, c + contact_ / 2)
                                            : geom::rect(c - contact_ / 2, v - contact_ / 2, c + contact_ / 2, v + contact_ / 2);
                draw("Cont.drawing", net, cut);
            }
        };
        const int half = ring_ / 2;
        row(left, right, bottom + half, true);
        row(left, right, top - half, true);
        row(bottom + ring_ + contact_space_ - active_enclosure_, top - ring_ - contact_space_ + active_enclosure_, left + half, false);
        row(bottom + ring_ + contact_space_ - active_enclosure_, top - ring_ - contact_space_ + active_enclosure_, right - half, false);
    }

    void rings() {
        const int right = ring_right_ + ring_;
        // ptap around the nmos, to VSS, joined to the bottom rail at both sides
        const int ptap_bottom = ptap_outer_ - ring_, ptap_top = ptap_inner_ + ring_;
        ring("VSS", ring_left_, ptap_bottom, right, ptap_top);
        Region psd;
        geom::add(psd, geom::rect(ring_left_, ptap_bottom, right, ptap_top));
        Region hole;
        geom::add(hole, geom::rect(ring_left_ + ring_, ptap_bottom + ring_, right - ring_, ptap_top - ring_));
        {
            using namespace boost::polygon::operators;
            Region band = psd - hole;
            band.bloat(psd_over_ptap_, psd_over_ptap_, psd_over_ptap_, psd_over_ptap_);
            for (const Rect& r : geom::rectangles(band)) draw("pSD.drawing", r);
        }
        for (const int x : {ring_left_, right - ring_}) draw("Metal1.drawing", "VSS", geom::rect(x, 0, x + ring_, ptap_bottom + ring_));

        // ntap around the pmos, to VDDD, in the pmos well
        const int ntap_bottom = ntap_inner_ - ring_, ntap_top = ntap_outer_ + ring_;
        ring("VDDD", ring_left_, ntap_bottom, right, ntap_top);
        draw("NWell.drawing", geom::rect(ring_left_ - nwell_tie_enclosure_, ntap_bottom - nwell_tie_enclosure_,
                                         right + nwell_tie_enclosure_, ntap_top + nwell_tie_enclosure_));
        // the pmos implant over every pmos and its gates
        const Island& first = islands_.front();
        const Island& last = islands_.back();
        draw("pSD.drawing", geom::rect(first.x - end_ - psd_over_pfet_, pmos_bottom_ - psd_over_pfet_,
                                       column_x(last, last.columns.size() - 1) + end_ + psd_over_pfet_,
                                       pmos_bottom_ + pmos_ + psd_over_pfet_));
        // the ntap ring's sides meet the VDDD straps
        for (int row = 0; row < rows_; ++row) {
            const int y = row * slice_.height + vddd_centre_;
            if (y - strap_width_ / 2 < ntap_bottom + ring_ || y + strap_width_ / 2 > ntap_top - ring_) continue;
            // a Via1 and a Via2 side by side, on a Metal2 long enough for Mn_d
            const int offset = std::max(line_pitch_ / 2, up(static_cast<int>(rules_.value("Mn_d") * 1e6 / metal_width_) / 2));
            for (const int x : {ring_left_ + ring_ / 2, right - ring_ / 2}) {
                via1("VDDD", x, y - offset + via_ / 2 + via_end_);
                upper_via(2, "VDDD", x, y + offset - upper_via_ / 2 - upper_via_end_);
                draw("Metal2.drawing", "VDDD", geom::rect(x - metal_width_ / 2, y - offset, x + metal_width_ / 2, y + offset));
            }
        }
    }

    // VSSD and VDDD on Metal3 across the block in every row, joined by a Metal4 each in the right margin,
    // where segments of every weight, aligned on their right sides, line up
    void straps() {
        const int half = strap_width_ / 2;
        const int pitch = upper_via_ + upper_via_space_;
        const int inside = enable_x_ - metal_width_ / 2 + half;
        const std::map<std::string, int> joins = {{"VSSD", out_.width - inside}, {"VDDD", out_.width - inside - strap_width_ - wide_space_}};
        for (int row = 0; row < rows_; ++row) {
            for (const auto& [net, centre] : {std::pair<std::string, int>{"VSSD", vssd_centre_}, {"VDDD", vddd_centre_}}) {
                const int y = row * slice_.height + centre;
                const Rect r = geom::rect(0, y - half, out_.width, y + half);
                draw("Metal3.drawing", net, r);
                draw("Metal3.pin", r);
                if (row == 0) label(net, "Metal3.text", r);
                const int x = joins.at(net);
                for (int v = y - half + upper_via_end_ + upper_via_ / 2; v + upper_via_ / 2 + upper_via_end_ <= y + half; v += pitch) {
                    upper_via(3, net, x - pitch / 2, v);
                    upper_via(3, net, x + pitch / 2, v);
                }
            }
        }
        for (const auto& [net, x] : joins) {
            const Rect r = geom::rect(x - half, 0, x + half, out_.height);
            draw("Metal4.drawing", net, r);
            draw("Metal4.pin", r);
        }
    }

    // PAD: every drain's Metal2 joins a Metal3 line in the free band of each row it crosses, and these
    // lines meet the Metal4 trunk through the whole block height
    void pad() {
        const int trunk = nm(spec_.segment.pad_strap_width, "segment.pad_strap_width");
        const int trunk_left = pad_right_ - trunk;
        const int low = nmos_top_ - nmos_, high = pmos_bottom_ + pmos_;
        for (int x : pad_columns_) {
            draw("Metal2.drawing", "PAD", geom::rect(x - metal_width_ / 2, low + active_enclosure_, x + metal_width_ / 2, high - active_enclosure_));
        }
        const int first = pad_columns_.front(), last = pad_columns_.back();
        for (int row = 0; row < rows_; ++row) {
            const auto [a, b] = pad_band(row);
            if (a < low + active_enclosure_ || b > high - active_enclosure_) continue;
            const int y = (a + b) / 2;
            draw("Metal3.drawing", "PAD", geom::rect(std::min(first, trunk_left) - metal_width_, a, std::max(last, pad_right_) + metal_width_, b));
            for (int x : pad_columns_) upper_via(2, "PAD", x, y);
            // Via3 along the line under the trunk, clear of the Via2 of every drain
            const int pitch = upper_via_ + upper_via_space_;
            for (int x = trunk_left + upper_via_ / 2 + upper_via_end_; x + upper_via_ / 2 + upper_via_end_ <= pad_right_; x += pitch) {
                bool clear = x + upper_via_ / 2 + upper_via_end_ <= std::max(last, pad_right_);
                for (int drain : pad_columns_) clear = clear && std::abs(x - drain) >= upper_via_;
                if (clear) upper_via(3, "PAD", x, y);
            }
        }
        const Rect r = geom::rect(trunk_left, 0, pad_right_, out_.height);
        draw("Metal4.drawing", "PAD", r);
        draw("Metal4.pin", r);
        label("PAD", "Metal4.text", r);
    }

    // VSS rails on both edges, joined by Metal2 on the right
    void edges() {
        const int w = out_.width, h = out_.height, rail = slice_.rail_width / 2;
        for (const int y : {0, h}) {
            const Rect r = geom::rect(0, y - rail, w, y + rail);
            draw("Metal1.drawing", "VSS", r);
            draw("Metal1.pin", r);
            label("VSS", "Metal1.text", r);
            via1("VSS", vss_x_, y);
        }
        draw("Metal2.drawing", "VSS", geom::rect(vss_x_ - metal_width_ / 2, 0, vss_x_ + metal_width_ / 2, h));
    }

    void ports() {
        long long data = 0, enable = 0, drain = 0;
        for (const Gate& g : gates_) {
            const long long area = static_cast<long long>(g.width) * length_;
            if (g.net == "D") data += area;
            if (g.net == "EN") enable += area;
        }
        const Island& output = islands_.back();
        // each drain is one column of contacted diffusion in both rows, the pitch of a column wide
        drain = static_cast<long long>(pad_columns_.size() / 2) * (2 * step_ - length_) * (output.nmos_width + output.pmos_width);
        out_.ports.push_back({"D", "INPUT", "SIGNAL", data, 0});
        out_.ports.push_back({"EN", "INPUT", "SIGNAL", enable, 0});
        out_.ports.push_back({"PAD", "OUTPUT", "SIGNAL", 0, drain});
        out_.ports.push_back({"VDDD", "INOUT", "POWER"});
        out_.ports.push_back({"VSSD", "INOUT", "GROUND"});
        out_.ports.push_back({"VSS", "INOUT", "GROUND"});
    }

    int fingers_;
    const spec::Spec& spec_;
    const sym::Template& slice_;
    const geom::Rules& rules_;
    sym::Slice out_;

    int grid_ = 0, length_ = 0, contact_ = 0, contact_space_ = 0, active_enclosure_ = 0, poly_enclosure_ = 0;
    int contact_to_active_ = 0, contact_to_gate_ = 0, endcap_ = 0;
    int metal1_space_ = 0, metal1_endcap_ = 0, via_ = 0, via_space_ = 0, via_side_ = 0, via_end_ = 0;
    int metal_width_ = 0, metal_space_ = 0, wide_space_ = 0, upper_via_ = 0, upper_via_space_ = 0, upper_via_end_ = 0;
    int nwell_tie_enclosure_ = 0, nwell_to_ptap_ = 0, psd_over_pfet_ = 0, psd_over_ptap_ = 0, keepout_ = 0, guard_ = 0;
    int step_ = 0, end_ = 0, ring_ = 0, nmos_ = 0, pmos_ = 0, line_ = 0, line_pitch_ = 0, side_keepout_ = 0, edge_keepout_ = 0;

    int strap_width_ = 0, vssd_centre_ = 0, vddd_centre_ = 0;
    int nmos_top_ = 0, pmos_bottom_ = 0, band_contact_ = 0, outer_contact_ = 0, nmos_line_ = 0, pmos_line_ = 0;
    int nmos_outer_ = 0, pmos_outer_ = 0, nmos_lines_[4] = {}, pmos_lines_[4] = {};
    int ptap_inner_ = 0, ptap_outer_ = 0, ntap_inner_ = 0, ntap_outer_ = 0, nwell_top_ = 0, rows_ = 0;
    int enable_x_ = 0, data_x_ = 0, ring_left_ = 0, ring_right_ = 0, pad_right_ = 0, vss_x_ = 0;

    std::vector<Island> islands_;
    std::vector<Gate> gates_;
    std::vector<int> pad_columns_;
    std::map<std::string, std::pair<int, int>> nmos_spans_, pmos_spans_;
    std::pair<int, int> nmos_band_{0, 0}, pmos_band_{0, 0};
};

}

sym::Slice segment(int fingers, const spec::Spec& spec, const sym::Template& slice, const geom::Rules& rules) {
    if (fingers < 2 || fingers > 64 || fingers % 2) {
        throw Error("", 0, "a segment's weight must be an even number from 2 to 64, not " + std::to_string(fingers));
    }
    return Segment(fingers, spec, slice, rules).run();
}

}
