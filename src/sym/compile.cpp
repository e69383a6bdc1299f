#include "sym/compile.hpp"

#include "util/error.hpp"

#include <algorithm>
#include <cmath>
#include <set>

namespace aslew::sym {

using geom::Rect;
using geom::Region;

Template make_template(const spec::Spec& spec, const geom::Rules& rules) {
    const auto nm = [&](double value, const std::string& key) {
        try {
            return static_cast<int>(geom::to_nm(value, rules.grid(), "template." + key));
        } catch (const Error& e) {
            throw Error(spec.path, spec::line(spec, "template." + key), e.what());
        }
    };
    const spec::Template& s = spec.slice;
    Template t;
    t.pitch = nm(s.slice_pitch, "slice_pitch");
    t.height = nm(s.slice_height, "slice_height");
    t.rail_width = nm(s.rail_width, "rail_width");
    t.nwell_bottom = nm(s.nwell_bottom, "nwell_bottom");
    t.nwell_top = nm(s.nwell_top, "nwell_top");
    t.nwell_overhang = nm(s.nwell_side_overhang, "nwell_side_overhang");
    t.psd_bottom = nm(s.psd_bottom, "psd_bottom");
    t.psd_top = nm(s.psd_top, "psd_top");
    t.psd_tap_half = nm(s.psd_tap_half_height, "psd_tap_half_height");
    t.tap_half = nm(s.tap_half_height, "tap_half_height");
    t.vertical_pitch = nm(s.vertical_track_pitch, "vertical_track_pitch");
    t.vertical_offset = nm(s.vertical_track_offset, "vertical_track_offset");
    t.horizontal_pitch = nm(s.horizontal_track_pitch, "horizontal_track_pitch");
    t.horizontal_offset = nm(s.horizontal_track_offset, "horizontal_track_offset");
    t.site = s.site;
    nm(s.vssd_strap_centre, "vssd_strap_centre");
    nm(s.vddd_strap_centre, "vddd_strap_centre");
    nm(s.driver_strap_width, "driver_strap_width");
    nm(spec.slice.pad_pitch, "pad_pitch");

    // rule names in spec.toml must be the kit's, and a spacing no less than its rule
    try {
        rules.nm(s.driver_well_keepout_rule);
    } catch (const Error& e) {
        throw Error(spec.path, spec::line(spec, "template.driver_well_keepout_rule"), e.what());
    }
    int ring_rule = 0;
    try {
        ring_rule = static_cast<int>(rules.nm(s.guard_ring_space_rule));
    } catch (const Error& e) {
        throw Error(spec.path, spec::line(spec, "template.guard_ring_space_rule"), e.what());
    }
    if (nm(s.guard_ring_space, "guard_ring_space") < ring_rule) {
        throw Error(spec.path, spec::line(spec, "template.guard_ring_space"),
                    "template.guard_ring_space is below the kit's " + s.guard_ring_space_rule);
    }
    if (t.tap_half * 2 < rules.nm("Act_a")) {
        throw Error(spec.path, spec::line(spec, "template.tap_half_height"), "tap strip narrower than the kit's Act_a");
    }
    if (t.rail_width < rules.nm("M1_a")) {
        throw Error(spec.path, spec::line(spec, "template.rail_width"), "rail narrower than the kit's M1_a");
    }
    return t;
}

namespace {

struct Device {
    int row = 0;
    int column = 0;  // gate column
    std::string gate;
    int length = 0;
    int width = 0;
    Rect active;
};

struct DiffusionContacts {
    int first = 0;  // bottom of the lowest contact
    int last = 0;   // top of the highest contact
};

class Compiler {
public:
    Compiler(const Source& source, const Template& slice, const geom::Rules& rules)
        : source_(source), slice_(slice), rules_(rules) {}

    Slice run() {
        out_.name = source_.cell;
        out_.width = source_.pitches * slice_.pitch;
        out_.height = slice_.height;
        read_rules();
        template_shapes();
        place_rows();
        draw_devices();
        for (const GateContact& c : source_.contacts) draw_gate_contact(c);
        for (const PolyBar& b : source_.bars) draw_bar(b);
        for (const Wire& w : source_.wires) draw_wire(w);
        for (const Via& v : source_.vias) draw_via(v);
        for (const Pin& p : source_.pins) draw_pin(p);
        close_notches("Metal1.drawing", metal1_space_);
        close_notches("Metal2.drawing", metal2_space_);
        check_shorts();
        ports();
        return out_;
    }

private:
    void read_rules() {
        grid_ = static_cast<int>(rules_.grid());
        const auto r = [&](const char* name) { return static_cast<int>(rules_.nm(name)); };
        contact_ = r("Cnt_a");
        contact_space_ = r("Cnt_b");
        active_enclosure_ = r("Cnt_c");
        poly_enclosure_ = r("Cnt_d");
        poly_contact_to_active_ = r("Cnt_e");
        contact_to_gate_ = r("Cnt_f");
        active_space_ = r("Act_b");
        active_width_ = r("Act_a");
        gate_length_ = r("Gat_a");
        poly_space_ = r("Gat_b");
        endcap_ = r("Gat_c");
        poly_to_active_ = r("Gat_d");
        metal1_width_ = r("M1_a");
        metal1_space_ = r("M1_b");
        metal1_endcap_ = r("M1_c1");
        via_ = r("V1_a");
        via_enclosure_ = r("V1_c");
        via_endcap_ = r("V1_c1");
        metal2_width_ = r("Mn_a");
        metal2_space_ = r("Mn_b");
        metal2_enclosure_ = r("Mn_c");
        nwell_enclosure_ = r("NW_c");
        nwell_space_ = r("NW_d");
        // the implant past the slice side covers the tap and keeps pSD_c around pmos at Act_b/2 from the side
        psd_overhang_ = std::max(r("pSD_c1"), r("pSD_c") - active_space_ / 2);
        drain_extension_ = r("Act_c");
        psd_tap_enclosure_ = r("pSD_c1");
        psd_space_ = r("pSD_b");
        psd_contact_overlap_ = r("Cnt_g2");
        psd_to_ntap_ = r("pSD_d1");
        psd_over_pmos_ = r("pSD_c");
        psd_to_nfet_ = r("pSD_j");
        psd_over_pfet_ = r("pSD_i");
        end_extension_ = contact_ / 2 + active_enclosure_;
        // Metal1 over a contact is drawn as wide as the contact
        if (metal1_width_ > contact_) throw Error(rules_.path(), 0, "M1_a is wider than Cnt_a, which the compiler does not handle");
    }

    [[noreturn]] void fail(int line, const std::string& why) const { throw Error(source_.path, line, why); }

    // lengths stay far inside int, so that no product of them overflows
    static constexpr double longest = 1e8;

    int on_grid(const std::string& expression, int line, const std::string& what) const {
        const double value = evaluate(expression, source_.parameters, source_.path, line);
        if (!(std::fabs(value) <= longest)) fail(line, what + " is out of range");
        const long nm = std::lround(value);
        if (std::fabs(value - static_cast<double>(nm)) > 1e-6 || nm % grid_ != 0) {
            fail(line, what + " " + std::to_string(value) + " nm is off the " + std::to_string(grid_) + " nm grid");
        }
        return static_cast<int>(nm);
    }

    int length(const std::string& expression, int line, const std::string& what) const {
        const int nm = on_grid(expression, line, what);
        if (nm <= 0) fail(line, what + " must be positive");
        return nm;
    }

    // every Activ drawn so far: tap strips, tongues and devices
    std::vector<Rect> actives() const {
        std::vector<Rect> all = taps_;
        for (const Device& d : devices_) all.push_back(d.active);
        return all;
    }

    void draw(const std::string& layer, const Rect& r) { geom::add(out_.layers[layer], r); }

    void draw(const std::string& layer, const std::string& net, const Rect& r) {
        draw(layer, r);
        geom::add(out_.nets[layer][net], r);
    }

    int vertical_track(int k) const { return slice_.vertical_offset + k * slice_.vertical_pitch; }
    int horizontal_track(int k) const { return slice_.horizontal_offset + k * slice_.horizontal_pitch; }

    int track(const std::string& word, int line) const {
        const int k = std::stoi(word.substr(1));
        if (word[0] == 'v') {
            const int x = vertical_track(k);
            if (x <= 0 || x >= out_.width) fail(line, "track " + word + " lies outside the slice");
            return x;
        }
        const int y = horizontal_track(k);
        if (y < 0 || y > out_.height) fail(line, "track " + word + " lies outside the slice");
        return y;
    }

    void template_shapes() {
        const int w = out_.width, h = out_.height;
        const int rail = slice_.rail_width / 2;
        draw("Metal1.drawing", "VSS", geom::rect(0, -rail, w, rail));
        draw("Metal1.drawing", "VDD", geom::rect(0, h - rail, w, h + rail));
        draw("Metal1.pin", geom::rect(0, -rail, w, rail));
        draw("Metal1.pin", geom::rect(0, h - rail, w, h + rail));
        out_.labels.push_back({"VSS", w / 2 / grid_ * grid_, 0});
        out_.labels.push_back({"VDD", w / 2 / grid_ * grid_, h});

        // tap strips under both rails, continuous along the row
        const int tap = slice_.tap_half;
        draw("Activ.drawing", geom::rect(0, -tap, w, tap));
        draw("Activ.drawing", geom::rect(0, h - tap, w, h + tap));
        taps_ = {geom::rect(0, -tap, w, tap), geom::rect(0, h - tap, w, h + tap)};

        // The kit's cells contact their taps on the rail line at their own 0.48 um lattice, which a 2.5 um
        // slice cannot share; a contact there would merge with theirs into a short bar in the next row. So
        // each tap is contacted once, in a tongue at the slice's left side, Cnt_b clear of the rail line.
        // far enough from the side that a mirrored neighbour's tongue implant keeps pSD_b
        const int x0 = std::max(active_space_ / 2, psd_space_ / 2 + psd_tap_enclosure_);
        const int x1 = x0 + contact_ + 2 * active_enclosure_;
        const int cx = (x0 + x1) / 2;
        const int low = contact_ / 2 + contact_space_;
        const int high = low + contact_;
        const int reach = high + active_enclosure_;
        const int implant = std::max(reach + psd_tap_enclosure_, high + psd_contact_overlap_);
        draw("Activ.drawing", geom::rect(x0, 0, x1, reach));
        draw("Activ.drawing", geom::rect(x0, h - reach, x1, h));
        taps_.push_back(geom::rect(x0, 0, x1, reach));
        taps_.push_back(geom::rect(x0, h - reach, x1, h));
        draw("Cont.drawing", "VSS", geom::rect(cx - contact_ / 2, low, cx + contact_ / 2, high));
        draw("Cont.drawing", "VDD", geom::rect(cx - contact_ / 2, h - high, cx + contact_ / 2, h - low));
        draw("Metal1.drawing", "VSS", geom::rect(cx - contact_ / 2, 0, cx + contact_ / 2, high + metal1_endcap_));
        draw("Metal1.drawing", "VDD", geom::rect(cx - contact_ / 2, h - high - metal1_endcap_, cx + contact_ / 2, h));
        draw("pSD.drawing", geom::rect(x0 - psd_tap_enclosure_, 0, x1 + psd_tap_enclosure_, implant));
        ntap_notch_ = geom::rect(-psd_overhang_, h - reach - psd_to_ntap_, x1 + psd_to_ntap_, h);
        devices_left_ = x1 + std::max(active_space_, psd_to_ntap_ + psd_over_pmos_);
        draw("pSD.drawing", geom::rect(-psd_overhang_, -slice_.psd_tap_half, w + psd_overhang_, slice_.psd_tap_half));
        {
            using namespace boost::polygon::operators;
            Region pmos_implant;
            geom::add(pmos_implant, geom::rect(-psd_overhang_, slice_.psd_bottom, w + psd_overhang_, slice_.psd_top));
            Region notch;
            geom::add(notch, ntap_notch_);
            pmos_implant -= notch;
            out_.layers["pSD.drawing"] += pmos_implant;
        }
        draw("NWell.drawing",
             geom::rect(-slice_.nwell_overhang, slice_.nwell_bottom, w + slice_.nwell_overhang, slice_.nwell_top));
        draw("prBoundary.boundary", geom::rect(0, 0, w, h));
    }

    void place_rows() {
        int nmos = 0, pmos = 0;
        for (const Row& row : source_.rows) (row.pmos ? pmos : nmos)++;
        if (nmos > 1 || pmos > 1) fail(source_.rows.back().line, "one nmos row and one pmos row at most");
        columns_ = static_cast<int>(source_.rows.front().diffusions.size() * 2 - 1);
        for (const Row& row : source_.rows) {
            if (static_cast<int>(row.diffusions.size() * 2 - 1) != columns_) {
                fail(row.line, "the device rows have different column counts");
            }
        }

        // gate columns agree between rows
        gate_net_.assign(columns_, "");
        gate_length_at_.assign(columns_, 0);
        for (const Row& row : source_.rows) {
            for (size_t i = 0; i < row.gates.size(); ++i) {
                const int column = static_cast<int>(2 * i + 1);
                const Gate& gate = row.gates[i];
                const int l = gate.length.empty() ? gate_length_
                                                  : length(gate.length, row.line, "gate length at column " +
                                                                                      std::to_string(column));
                if (l < gate_length_) fail(row.line, "gate length below the kit's Gat_a");
                if ((l / 2) % grid_ != 0) {
                    fail(row.line, "gate length " + std::to_string(l) + " nm puts the gate edges off the grid");
                }
                if (!gate_net_[column].empty() && (gate_net_[column] != gate.net || gate_length_at_[column] != l)) {
                    fail(row.line, "gate column " + std::to_string(column) + " differs between the rows");
                }
                gate_net_[column] = gate.net;
                gate_length_at_[column] = l;
            }
        }

        // columns at the contacted pitch
        x_.assign(columns_, 0);
        for (int c = 1; c < columns_; ++c) {
            const int gate = c % 2 == 1 ? c : c - 1;
            x_[c] = x_[c - 1] + gate_length_at_[gate] / 2 + contact_to_gate_ + contact_ / 2;
        }
        const int span = x_.back() + 2 * end_extension_;
        const int shift = on_grid(source_.shift, source_.lines.count("shift") ? source_.lines.at("shift") : 0, "shift");
        if (shift < 0) fail(source_.lines.at("shift"), "shift must not be negative; it counts from the taps");
        const int left = devices_left_ + shift;
        for (int& x : x_) x += left + end_extension_;
        if (left + span > out_.width - active_space_ / 2) {
            fail(source_.rows.front().line, "the devices (" + std::to_string(span) + " nm with shift " +
                                                std::to_string(shift) + ") do not fit in " +
                                                std::to_string(source_.pitches) + " pitches beside the taps");
        }
        nmos_bottom_ = std::max(slice_.tap_half + poly_to_active_ + endcap_, slice_.psd_tap_half + psd_to_nfet_);
        pmos_top_ = std::min(out_.height - slice_.tap_half - poly_to_active_ - endcap_, slice_.psd_top - psd_over_pfet_);
    }

    void draw_devices() {
        for (size_t r = 0; r < source_.rows.size(); ++r) {
            const Row& row = source_.rows[r];
            const int row_width = length(row.width, row.line, "row width");
            for (size_t i = 0; i < row.gates.size(); ++i) {
                const int column = static_cast<int>(2 * i + 1);
                const Gate& gate = row.gates[i];
                const int w = gate.width.empty()
                                  ? row_width
                                  : length(gate.width, row.line, "width at column " + std::to_string(column));
                if (w < active_width_) fail(row.line, "device width below the kit's Act_a");
                const int half = gate_length_at_[column] / 2;
                int x0 = column - 1 == 0 ? x_.front() - end_extension_ : x_[column - 1];
                int x1 = column + 1 == columns_ - 1 ? x_.back() + end_extension_ : x_[column + 1];
                x0 = std::min(x0, x_[column] - half - drain_extension_);
                x1 = std::max(x1, x_[column] + half + drain_extension_);
                const int y0 = row.pmos ? pmos_top_ - w : nmos_bottom_;
                const int y1 = row.pmos ? pmos_top_ : nmos_bottom_ + w;
                if (!row.pmos && y1 > slice_.nwell_bottom - nwell_space_) {
                    fail(row.line, "nmos at column " + std::to_string(column) + " reaches into the NWell keep-out (NW_d)");
                }
                if (row.pmos && y0 < slice_.nwell_bottom + nwell_enclosure_) {
                    fail(row.line, "pmos at column " + std::to_string(column) + " leaves the NWell enclosure (NW_c)");
                }
                Device d;
                d.row = static_cast<int>(r);
                d.column = column;
                d.gate = gate.net;
                d.length = gate_length_at_[column];
                d.width = w;
                d.active = geom::rect(x0, y0, x1, y1);
                devices_.push_back(d);
                draw("Activ.drawing", d.active);
            }
        }

        // gates across both rows
        for (int column = 1; column < columns_; column += 2) {
            int low = out_.height, high = 0;
            for (const Device& d : devices_) {
                if (d.column != column) continue;
                low = std::min(low, boost::polygon::yl(d.active));
                high = std::max(high, boost::polygon::yh(d.active));
            }
            const int half = gate_length_at_[column] / 2;
            const Rect stripe = geom::rect(x_[column] - half, low - endcap_, x_[column] + half, high + endcap_);
            gates_[column] = stripe;
            draw("GatPoly.drawing", gate_net_[column], stripe);
        }

        // diffusion contacts and their Metal1
        for (size_t r = 0; r < source_.rows.size(); ++r) {
            const Row& row = source_.rows[r];
            for (size_t i = 0; i < row.diffusions.size(); ++i) {
                if (!row.contacted[i]) continue;
                const int column = static_cast<int>(2 * i);
                int low = 0, high = out_.height;
                for (const Device& d : devices_) {
                    if (d.row != static_cast<int>(r) || std::abs(d.column - column) != 1) continue;
                    low = std::max(low, boost::polygon::yl(d.active));
                    high = std::min(high, boost::polygon::yh(d.active));
                }
                low += active_enclosure_;
                high -= active_enclosure_;
                const int span = high - low;
                if (span < contact_) fail(row.line, "diffusion at column " + std::to_string(column) + " is too narrow for a contact");
                const int count = (span - contact_) / (contact_ + contact_space_) + 1;
                const int used = count * contact_ + (count - 1) * contact_space_;
                const int start = low + (span - used) / 2 / grid_ * grid_;
                const std::string& net = row.diffusions[i];
                const int x = x_[column];
                for (int k = 0; k < count; ++k) {
                    const int y = start + k * (contact_ + contact_space_);
                    draw("Cont.drawing", net, geom::rect(x - contact_ / 2, y, x + contact_ / 2, y + contact_));
                }
                int bottom = start - metal1_endcap_;
                int top = start + used + metal1_endcap_;
                if (!row.pmos && net == "VSS") bottom = 0;
                if (row.pmos && net == "VDD") top = out_.height;
                draw("Metal1.drawing", net, geom::rect(x - contact_ / 2, bottom, x + contact_ / 2, top));
                centre_[{row.pmos ? 'p' : 'n', column}] = (start + start + used) / 2 / grid_ * grid_;
            }
        }
    }

    int gate_column(int column, const std::string& net, int line) const {
        if (column < 1 || column >= columns_ || column % 2 == 0) {
            fail(line, "column " + std::to_string(column) + " is not a gate column");
        }
        if (gate_net_[column] != net) {
            fail(line, "gate column " + std::to_string(column) + " carries " + gate_net_[column] + ", not " + net);
        }
        return column;
    }

    // a contact pushed off its gate so that its Metal1 clears the diffusion on the other side
    int pushed(int column, int side) const {
        const int neighbour = column - side;
        const int pitch = std::abs(x_[column] - x_[neighbour]);
        int d = contact_ + metal1_space_ - pitch;
        if (d < 0) d = 0;
        d = (d + grid_ - 1) / grid_ * grid_;
        return x_[column] + side * d;
    }

    static long distance(const Rect& a, const Rect& b) {
        return static_cast<long>(std::ceil(boost::polygon::euclidean_distance(a, b)));
    }

    void draw_gate_contact(const GateContact& c) {
        const int column = gate_column(c.column, c.net, c.line);
        const int y = track(c.track, c.line);
        int x = x_[column];
        if (c.place == "left") x = pushed(column, -1);
        else if (c.place == "right") x = pushed(column, +1);
        else if (!c.place.empty()) x = track(c.place, c.line);

        const int half = contact_ / 2 + poly_enclosure_;
        const Rect pad = geom::rect(x - half, y - half, x + half, y + half);
        if (std::abs(x - x_[column]) > half + gate_length_at_[column] / 2) {
            fail(c.line, "gate contact of " + c.net + " is off its gate");
        }
        for (const auto& [other, other_stripe] : gates_) {
            if (other == column) continue;
            if (distance(pad, other_stripe) < poly_space_) {
                fail(c.line, "gate contact of " + c.net + " lies closer than Gat_b to gate column " + std::to_string(other));
            }
        }
        const Rect cut = geom::rect(x - contact_ / 2, y - contact_ / 2, x + contact_ / 2, y + contact_ / 2);
        for (const Rect& a : actives()) {
            if (distance(cut, a) < poly_contact_to_active_) {
                fail(c.line, "gate contact of " + c.net + " lies closer than Cnt_e to Activ");
            }
        }
        draw("GatPoly.drawing", c.net, pad);
        draw("GatPoly.drawing", c.net,
             geom::rect(std::min(x, x_[column]), y - half, std::max(x, x_[column]), y + half));
        draw("Cont.drawing", c.net, cut);
        draw("Metal1.drawing", c.net,
             geom::rect(x - contact_ / 2, y - contact_ / 2 - metal1_endcap_, x + contact_ / 2,
                        y + contact_ / 2 + metal1_endcap_));
    }

    void draw_bar(const PolyBar& b) {
        const int from = gate_column(std::min(b.from, b.to), b.net, b.line);
        const int to = gate_column(std::max(b.from, b.to), b.net, b.line);
        const int y = track(b.track, b.line);
        const Rect bar = geom::rect(x_[from] - gate_length_at_[from] / 2, y - gate_length_ / 2,
                                    x_[to] + gate_length_at_[to] / 2, y + gate_length_ / 2);
        for (const Rect& a : actives()) {
            if (distance(bar, a) < poly_to_active_) fail(b.line, "poly bar of " + b.net + " lies closer than Gat_d to Activ");
        }
        for (int c = from + 2; c < to; c += 2) {
            if (gate_net_[c] != b.net) fail(b.line, "poly bar of " + b.net + " crosses gate column " + std::to_string(c));
        }
        draw("GatPoly.drawing", b.net, bar);
    }

    int x_of(const std::string& word, int line) const {
        if (word[0] == 'v') return track(word, line);
        std::string digits = word.substr(1);
        int side = 0;
        if (digits.back() == '+' || digits.back() == '-') {
            side = digits.back() == '+' ? +1 : -1;
            digits.pop_back();
        }
        const int column = std::stoi(digits);
        if (column >= columns_) fail(line, "no column " + digits);
        if (side == 0) return x_[column];
        if (column % 2 == 0) fail(line, word + " needs a gate column");
        return pushed(column, side);
    }

    int y_of(const std::string& word, const std::string& x_word, int line) const {
        if (word[0] == 't') return track(word, line);
        if (x_word[0] != 'c' || x_word.back() == '+' || x_word.back() == '-') {
            fail(line, "'" + word + "' needs a diffusion column cK before it");
        }
        const int column = std::stoi(x_word.substr(1));
        const auto it = centre_.find({word[0], column});
        if (it == centre_.end()) fail(line, "no contacted " + word + " diffusion at column " + std::to_string(column));
        return it->second;
    }

    void draw_wire(const Wire& w) {
        const int half = (w.metal == 1 ? metal1_width_ : metal2_width_) / 2;
        const std::string layer = w.metal == 1 ? "Metal1.drawing" : "Metal2.drawing";
        std::vector<std::pair<int, int>> points;
        for (const Point& p : w.points) points.push_back({x_of(p.x, w.line), y_of(p.y, p.x, w.line)});
        for (size_t i = 1; i < points.size(); ++i) {
            const auto [x0, y0] = points[i - 1];
            const auto [x1, y1] = points[i];
            if (x0 != x1 && y0 != y1) fail(w.line, "wire segment " + std::to_string(i) + " is not horizontal or vertical");
            draw(layer, w.net,
                 geom::rect(std::min(x0, x1) - half, std::min(y0, y1) - half, std::max(x0, x1) + half,
                            std::max(y0, y1) + half));
        }
    }

    void draw_via(const Via& v) {
        const int x = x_of(v.at.x, v.line), y = y_of(v.at.y, v.at.x, v.line);
        const int h = via_ / 2;
        draw("Via1.drawing", v.net, geom::rect(x - h, y - h, x + h, y + h));
        draw("Metal1.drawing", v.net, geom::rect(x - h - via_endcap_, y - h - via_enclosure_, x + h + via_endcap_, y + h + via_enclosure_));
        draw("Metal2.drawing", v.net,
             geom::rect(x - h - metal2_enclosure_, y - h - via_endcap_, x + h + metal2_enclosure_, y + h + via_endcap_));
    }

    // a pin holds a Via1 landing at every track crossing it spans
    void draw_pin(const Pin& p) {
        const int across = track(p.across, p.line);
        int from = track(p.from, p.line), to = track(p.to, p.line);
        if (from > to) std::swap(from, to);
        const int side = via_ / 2 + via_enclosure_;
        const int end = via_ / 2 + via_endcap_;
        const Rect r = p.vertical ? geom::rect(across - side, from - end, across + side, to + end)
                                  : geom::rect(from - end, across - side, to + end, across + side);
        if (boost::polygon::xl(r) < metal1_space_ / 2 || boost::polygon::xh(r) > out_.width - metal1_space_ / 2) {
            fail(p.line, "pin " + p.net + " comes closer than M1_b/2 to the slice side");
        }
        draw("Metal1.drawing", p.net, r);
        draw("Metal1.pin", r);
        out_.labels.push_back({p.net, (boost::polygon::xl(r) + boost::polygon::xh(r)) / 2 / grid_ * grid_,
                               (boost::polygon::yl(r) + boost::polygon::yh(r)) / 2 / grid_ * grid_});
    }

    // fills the notches that joined shapes of one net leave, which the kit measures as spaces
    void close_notches(const std::string& layer, int space) {
        const auto it = out_.nets.find(layer);
        if (it == out_.nets.end()) return;
        Region merged;
        for (auto& [net, region] : it->second) {
            using namespace boost::polygon::operators;
            const int half = space / 2;
            region.bloat(half, half, half, half);
            region.shrink(half, half, half, half);
            merged += region;
        }
        out_.layers[layer] = merged;
    }

    void check_shorts() const {
        for (const auto& [layer, by_net] : out_.nets) {
            for (auto a = by_net.begin(); a != by_net.end(); ++a) {
                for (auto b = std::next(a); b != by_net.end(); ++b) {
                    if (geom::touches(a->second, b->second)) {
                        fail(0, "nets " + a->first + " and " + b->first + " touch on " + layer);
                    }
                }
            }
        }
    }

    void ports() {
        for (const Port& p : source_.ports) out_.ports.push_back({p.name, p.direction, "SIGNAL"});
        out_.ports.push_back({"VDD", "INOUT", "POWER"});
        out_.ports.push_back({"VSS", "INOUT", "GROUND"});
    }

    const Source& source_;
    const Template& slice_;
    const geom::Rules& rules_;
    Slice out_;

    int grid_ = 0, contact_ = 0, contact_space_ = 0, active_enclosure_ = 0, poly_enclosure_ = 0;
    int poly_contact_to_active_ = 0, contact_to_gate_ = 0, active_space_ = 0, active_width_ = 0;
    int gate_length_ = 0, poly_space_ = 0, endcap_ = 0, poly_to_active_ = 0;
    int metal1_width_ = 0, metal1_space_ = 0, metal1_endcap_ = 0;
    int via_ = 0, via_enclosure_ = 0, via_endcap_ = 0, metal2_width_ = 0, metal2_space_ = 0, metal2_enclosure_ = 0;
    int nwell_enclosure_ = 0, nwell_space_ = 0, psd_overhang_ = 0, end_extension_ = 0;
    int drain_extension_ = 0, psd_to_nfet_ = 0, psd_over_pfet_ = 0;
    int psd_space_ = 0, psd_tap_enclosure_ = 0, psd_contact_overlap_ = 0, psd_to_ntap_ = 0, psd_over_pmos_ = 0;
    int devices_left_ = 0;
    Rect ntap_notch_;

    int columns_ = 0;
    std::vector<int> x_;
    std::vector<std::string> gate_net_;
    std::vector<int> gate_length_at_;
    int nmos_bottom_ = 0, pmos_top_ = 0;
    std::vector<Device> devices_;
    std::vector<Rect> taps_;
    std::map<int, Rect> gates_;
    std::map<std::pair<char, int>, int> centre_;
};

}

Slice compile(const Source& source, const Template& slice, const geom::Rules& rules) {
    return Compiler(source, slice, rules).run();
}

}
