#include "sym/compile.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <algorithm>
#include <array>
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
    t.tap_distance = nm(s.tap_distance, "tap_distance");
    t.tap_row_end = nm(s.tap_row_end, "tap_row_end");
    t.site = s.site;
    nm(s.vssd_strap_centre, "vssd_strap_centre");
    nm(s.vddd_strap_centre, "vddd_strap_centre");
    nm(s.driver_strap_width, "driver_strap_width");
    nm(spec.slice.pad_pitch, "pad_pitch");

    // rule names in spec.toml must be the kit's, and a spacing no less than its rule
    const auto rule = [&](const std::string& name, const std::string& key) {
        try {
            return rules.nm(name);
        } catch (const Error& e) {
            throw Error(spec.path, spec::line(spec, "template." + key), e.what());
        }
    };
    rule(s.driver_well_keepout_rule, "driver_well_keepout_rule");
    const int ring_rule = static_cast<int>(rule(s.guard_ring_space_rule, "guard_ring_space_rule"));
    if (nm(s.guard_ring_space, "guard_ring_space") < ring_rule) {
        throw Error(spec.path, spec::line(spec, "template.guard_ring_space"),
                    "template.guard_ring_space is below the kit's " + s.guard_ring_space_rule);
    }
    // the farthest P+ Activ lies half the tap distance along the row, or the row end's distance, and
    // at most a slice height across it from a tie
    const double tap_rule = static_cast<double>(rule(s.tap_rule, "tap_rule"));
    for (const auto& [key, along] : {std::pair<std::string, double>{"tap_distance", t.tap_distance / 2.0},
                                     std::pair<std::string, double>{"tap_row_end", t.tap_row_end}}) {
        if (std::hypot(along, t.height) > tap_rule) {
            throw Error(spec.path, spec::line(spec, "template." + key),
                        "template." + key + " leaves P+ Activ farther than the kit's " + s.tap_rule + " from a tie");
        }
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

struct GatePart {
    int column = 0;
    std::string net;
    Rect stripe;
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
        for (const Tap& t : source_.taps) draw_tap(t);
        if (!source_.rows.empty()) {
            place_rows();
            draw_devices();
        }
        for (const GateContact& c : source_.contacts) draw_gate_contact(c);
        for (const PolyBar& b : source_.bars) draw_bar(b);
        for (const Wire& w : source_.wires) draw_wire(w);
        for (const Via& v : source_.vias) draw_via(v);
        for (const Pin& p : source_.pins) draw_pin(p);
        check_rail_pads();
        close_notches(out_, "Metal1.drawing", metal1_space_);
        close_notches(out_, "Metal2.drawing", metal2_space_);
        if (const std::string touch = first_short(out_); !touch.empty()) fail(0, touch);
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
        // M1_d is an area in um2
        metal1_area_ = static_cast<long long>(std::llround(rules_.value("M1_d") * 1e6));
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

    // every Activ drawn so far, and the tap strips that a neighbouring row may hold
    std::vector<Rect> actives() const {
        std::vector<Rect> all = rail_strips_;
        all.insert(all.end(), taps_.begin(), taps_.end());
        for (const Device& d : devices_) all.push_back(d.active);
        return all;
    }

    // as many contacts as fit in a span at the contact pitch, centred in it on the grid
    struct ContactRow {
        int count = 0;
        int start = 0;
        int used = 0;
    };

    ContactRow contact_row(int low, int span) const {
        ContactRow row;
        row.count = (span - contact_) / (contact_ + contact_space_) + 1;
        row.used = row.count * contact_ + (row.count - 1) * contact_space_;
        row.start = low + (span - row.used) / 2 / grid_ * grid_;
        return row;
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

        // a neighbouring row's kit cells may hold tap strips along the shared rail lines
        const int tap = slice_.tap_half;
        rail_strips_ = {geom::rect(0, -tap, w, tap), geom::rect(0, h - tap, w, h + tap)};

        draw("pSD.drawing", geom::rect(-psd_overhang_, -slice_.psd_tap_half, w + psd_overhang_, slice_.psd_tap_half));
        // the tap cell holds no PMOS, and its ntap lies where the PMOS implant would
        if (source_.taps.empty()) {
            draw("pSD.drawing", geom::rect(-psd_overhang_, slice_.psd_bottom, w + psd_overhang_, slice_.psd_top));
        }
        draw("NWell.drawing",
             geom::rect(-slice_.nwell_overhang, slice_.nwell_bottom, w + slice_.nwell_overhang, slice_.nwell_top));
        draw("prBoundary.boundary", geom::rect(0, 0, w, h));
    }

    // An island of tap Activ beside the rail of its net, with no Activ on the rail line itself. A strip on
    // the line would end beside the strips of the next row's cells at any offset, and break Act_b there.
    void draw_tap(const Tap& t) {
        const int w = out_.width, h = out_.height;
        const bool substrate = t.net == "VSS";
        const int rail = substrate ? 0 : h;
        const int y = track(t.track, t.line);
        if (substrate ? y >= h / 2 : y <= h / 2) fail(t.line, "tap of " + t.net + " lies away from its rail");
        // a kit cell of the next row may hold a contact centred on the rail line, and a tap strip along it
        if (std::abs(y - rail) < contact_ + contact_space_) {
            fail(t.line, "tap contact of " + t.net + " lies on the rail line, closer than Cnt_b to a contact centred on it");
        }
        if (std::abs(y - rail) < slice_.tap_half + active_space_ + active_enclosure_ + contact_ / 2) {
            fail(t.line, "tap of " + t.net + " lies closer than Act_b to a tap strip on the rail line");
        }
        // an ntap keeps pSD_d1 from a neighbour's pmos implant, and a ptap's own implant keeps pSD_b from
        // that of an astap beside it
        const int edge = substrate ? std::max(active_space_ / 2, psd_space_ / 2 + psd_tap_enclosure_)
                                   : std::max(active_space_ / 2, psd_overhang_ + psd_to_ntap_);
        const int low = edge + active_enclosure_;
        const int span = w - 2 * low;
        if (span < contact_) fail(t.line, "the slice is too narrow for a tap contact");
        const auto [count, start, used] = contact_row(low, span);
        for (int k = 0; k < count; ++k) {
            const int x = start + k * (contact_ + contact_space_);
            draw("Cont.drawing", t.net, geom::rect(x, y - contact_ / 2, x + contact_, y + contact_ / 2));
        }
        // the island grows away from the rail until it holds the kit's least Activ area
        const int width = used + 2 * active_enclosure_;
        int height = contact_ + 2 * active_enclosure_;
        const double least_area = rules_.value("Act_d") * 1e6;
        if (static_cast<double>(width) * height < least_area) {
            height = static_cast<int>(std::ceil(least_area / width / grid_)) * grid_;
        }
        const int near = substrate ? y - contact_ / 2 - active_enclosure_ : y + contact_ / 2 + active_enclosure_;
        const int away = substrate ? near + height : near - height;
        const Rect island = geom::rect(start - active_enclosure_, std::min(near, away), start + used + active_enclosure_,
                                       std::max(near, away));
        draw("Activ.drawing", island);
        taps_.push_back(island);
        const int far = substrate ? y + contact_ / 2 + metal1_endcap_ : y - contact_ / 2 - metal1_endcap_;
        draw("Metal1.drawing", t.net, geom::rect(start, std::min(rail, far), start + used, std::max(rail, far)));
        if (substrate) {
            const int implant = std::max(boost::polygon::yh(island) + psd_tap_enclosure_, y + contact_ / 2 + psd_contact_overlap_);
            draw("pSD.drawing", geom::rect(boost::polygon::xl(island) - psd_tap_enclosure_, 0,
                                           boost::polygon::xh(island) + psd_tap_enclosure_, implant));
        }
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

        // gate columns agree between rows in length; a column whose nets differ is split between the rows
        gate_nets_.assign(columns_, {"", ""});
        gate_length_at_.assign(columns_, 0);
        for (const Row& row : source_.rows) {
            for (size_t i = 0; i < row.gates.size(); ++i) {
                const int column = static_cast<int>(2 * i + 1);
                const Gate& gate = row.gates[i];
                if (gate.cut) continue;
                const int l = gate.length.empty() ? gate_length_
                                                  : length(gate.length, row.line, "gate length at column " +
                                                                                      std::to_string(column));
                if (l < gate_length_) fail(row.line, "gate length below the kit's Gat_a");
                if ((l / 2) % grid_ != 0) {
                    fail(row.line, "gate length " + std::to_string(l) + " nm puts the gate edges off the grid");
                }
                if (gate_length_at_[column] != 0 && gate_length_at_[column] != l) {
                    fail(row.line, "gate column " + std::to_string(column) + " differs in length between the rows");
                }
                gate_nets_[column][row.pmos ? 1 : 0] = gate.net;
                gate_length_at_[column] = l;
            }
        }
        // a column broken in every row keeps the pitch of the shortest gate
        for (int& l : gate_length_at_) {
            if (l == 0) l = gate_length_;
        }

        // columns at the contacted pitch; an end diffusion with no contact reaches only Act_c past its gate
        const auto bare_end = [&](int column) {
            if (column != 0 && column != columns_ - 1) return false;
            for (const Row& row : source_.rows) {
                if (row.contacted[column / 2]) return false;
            }
            return true;
        };
        x_.assign(columns_, 0);
        for (int c = 1; c < columns_; ++c) {
            const int gate = c % 2 == 1 ? c : c - 1;
            const int diffusion = c % 2 == 1 ? c - 1 : c;
            const int beside = bare_end(diffusion) ? drain_extension_ - end_extension_ : contact_to_gate_ + contact_ / 2;
            x_[c] = x_[c - 1] + gate_length_at_[gate] / 2 + beside;
        }
        const int span = x_.back() + 2 * end_extension_;
        const int shift = on_grid(source_.shift, source_.lines.count("shift") ? source_.lines.at("shift") : 0, "shift");
        if (shift < 0) fail(source_.lines.at("shift"), "shift must not be negative");
        const int left = active_space_ / 2 + shift;
        for (int& x : x_) x += left + end_extension_;
        if (left + span > out_.width - active_space_ / 2) {
            fail(source_.rows.front().line, "the devices (" + std::to_string(span) + " nm with shift " +
                                                std::to_string(shift) + ") do not fit in " +
                                                std::to_string(source_.pitches) + " pitches");
        }
        for (const Row& row : source_.rows) {
            for (size_t i = 0; i < row.diffusions.size(); ++i) {
                const bool left = i > 0 && !row.gates[i - 1].cut;
                const bool right = i < row.gates.size() && !row.gates[i].cut;
                if (!left && !right) fail(row.line, "diffusion at column " + std::to_string(2 * i) + " has no device beside it");
            }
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
                if (gate.cut) continue;
                const int w = gate.width.empty()
                                  ? row_width
                                  : length(gate.width, row.line, "width at column " + std::to_string(column));
                if (w < active_width_) fail(row.line, "device width below the kit's Act_a");
                const int half = gate_length_at_[column] / 2;
                // the diffusion beside a break or a row end is an end of its Activ
                const bool left_end = column - 1 == 0 || row.gates[i - 1].cut;
                const bool right_end = column + 1 == columns_ - 1 || row.gates[i + 1].cut;
                int x0 = left_end ? x_[column - 1] - end_extension_ : x_[column - 1];
                int x1 = right_end ? x_[column + 1] + end_extension_ : x_[column + 1];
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

        // gate stripes, one across both rows or one in each row of a split column, each grown over its
        // contacts and poly bars
        for (int column = 1; column < columns_; column += 2) {
            const auto& nets = gate_nets_[column];
            if (nets[0].empty() && nets[1].empty()) continue;
            const bool split = !nets[0].empty() && !nets[1].empty() && nets[0] != nets[1];
            for (int part = 0; part < (split ? 2 : 1); ++part) {
                const std::string& net = split ? nets[part] : (nets[0].empty() ? nets[1] : nets[0]);
                int low = out_.height, high = 0;
                for (const Device& d : devices_) {
                    if (d.column != column || (split && source_.rows[d.row].pmos != (part == 1))) continue;
                    low = std::min(low, boost::polygon::yl(d.active) - endcap_);
                    high = std::max(high, boost::polygon::yh(d.active) + endcap_);
                }
                const int pad = contact_ / 2 + poly_enclosure_;
                for (const GateContact& c : source_.contacts) {
                    if (c.column != column || c.net != net) continue;
                    const int y = track(c.track, c.line);
                    low = std::min(low, y - pad);
                    high = std::max(high, y + pad);
                }
                for (const PolyBar& b : source_.bars) {
                    if (std::min(b.from, b.to) > column || std::max(b.from, b.to) < column || b.net != net) continue;
                    const int y = track(b.track, b.line);
                    low = std::min(low, y - gate_length_ / 2);
                    high = std::max(high, y + gate_length_ / 2);
                }
                const int half = gate_length_at_[column] / 2;
                gates_.push_back({column, net, geom::rect(x_[column] - half, low, x_[column] + half, high)});
                draw("GatPoly.drawing", net, gates_.back().stripe);
            }
            if (split && distance(gates_[gates_.size() - 2].stripe, gates_.back().stripe) < poly_space_) {
                fail(source_.rows.back().line,
                     "the stripes of split gate column " + std::to_string(column) + " come closer than Gat_b");
            }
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
                const auto [count, start, used] = contact_row(low, span);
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
                // a strip too small for M1_d on its own grows towards its row's rail, keeping M1_b from it
                const long long area = static_cast<long long>(top - bottom) * contact_;
                if (area < metal1_area_) {
                    const int need = static_cast<int>((metal1_area_ + contact_ - 1) / contact_);
                    const int rail = slice_.rail_width / 2;
                    if (row.pmos) {
                        top = std::min(bottom + need, out_.height - rail - metal1_space_) / grid_ * grid_;
                    } else {
                        bottom = (std::max(top - need, rail + metal1_space_) + grid_ - 1) / grid_ * grid_;
                    }
                }
                draw("Metal1.drawing", net, geom::rect(x - contact_ / 2, bottom, x + contact_ / 2, top));
                centre_[{row.pmos ? 'p' : 'n', column}] = (start + start + used) / 2 / grid_ * grid_;
            }
        }
    }

    int gate_column(int column, const std::string& net, int line) const {
        if (column < 1 || column >= columns_ || column % 2 == 0) {
            fail(line, "column " + std::to_string(column) + " is not a gate column");
        }
        const auto& nets = gate_nets_[column];
        if (nets[0].empty() && nets[1].empty()) fail(line, "column " + std::to_string(column) + " is a break in both rows");
        if (nets[0] != net && nets[1] != net) {
            fail(line, "gate column " + std::to_string(column) + " carries " + (nets[0].empty() ? nets[1] : nets[0]) +
                           ", not " + net);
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
        else if (!c.place.empty()) x = x_of(c.place, c.line);

        // the pad, and the poly that joins it to its stripe at the same height
        const int half = contact_ / 2 + poly_enclosure_;
        const Rect pad = geom::rect(x - half, y - half, x + half, y + half);
        const Rect joined = geom::rect(std::min(x - half, x_[column]), y - half, std::max(x + half, x_[column]), y + half);
        for (const GatePart& other : gates_) {
            if (other.column == column && other.net == c.net) continue;
            if (distance(joined, other.stripe) < poly_space_) {
                fail(c.line, "gate contact of " + c.net + " lies closer than Gat_b to gate column " +
                                 std::to_string(other.column));
            }
        }
        const Rect cut = geom::rect(x - contact_ / 2, y - contact_ / 2, x + contact_ / 2, y + contact_ / 2);
        for (const Rect& a : actives()) {
            if (distance(cut, a) < poly_contact_to_active_) {
                fail(c.line, "gate contact of " + c.net + " lies closer than Cnt_e to Activ");
            }
        }
        for (const Rect& a : actives()) {
            if (distance(joined, a) < poly_to_active_) {
                fail(c.line, "gate contact of " + c.net + " lies closer than Gat_d to Activ");
            }
        }
        draw("GatPoly.drawing", c.net, pad);
        draw("GatPoly.drawing", c.net, joined);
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
            for (const std::string& net : gate_nets_[c]) {
                if (!net.empty() && net != b.net) {
                    fail(b.line, "poly bar of " + b.net + " crosses gate column " + std::to_string(c));
                }
            }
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
            const Rect r = geom::rect(std::min(x0, x1) - half, std::min(y0, y1) - half, std::max(x0, x1) + half,
                                      std::max(y0, y1) + half);
            draw(layer, w.net, r);
            if (w.metal == 2) metal2_.push_back({w.line, w.net, r});
        }
    }

    void draw_via(const Via& v) {
        const int x = x_of(v.at.x, v.line), y = y_of(v.at.y, v.at.x, v.line);
        const int h = via_ / 2;
        draw("Via1.drawing", v.net, geom::rect(x - h, y - h, x + h, y + h));
        draw("Metal1.drawing", v.net, geom::rect(x - h - via_endcap_, y - h - via_enclosure_, x + h + via_endcap_, y + h + via_enclosure_));
        const int sideways = v.horizontal ? via_endcap_ : metal2_enclosure_;
        const int upwards = v.horizontal ? metal2_enclosure_ : via_endcap_;
        const Rect landing = geom::rect(x - h - sideways, y - h - upwards, x + h + sideways, y + h + upwards);
        draw("Metal2.drawing", v.net, landing);
        metal2_.push_back({v.line, v.net, landing});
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

    // A power grid may drop a via stack onto either rail anywhere along it, with a Metal2 pad of the size
    // this compiler gives a Via1 landing, and every Metal2 keeps Mn_b from that pad. Of the statements that
    // break this, the first in the file is reported, with the least distance of its shapes.
    void check_rail_pads() const {
        const int reach = via_ / 2 + via_endcap_;
        const Metal2* worst = nullptr;
        int worst_gap = 0;
        std::string worst_rail;
        for (const Metal2& m : metal2_) {
            if (worst && worst->line < m.line) continue;
            for (const auto& [rail, y] : {std::pair<std::string, int>{"VSS", 0}, {"VDD", out_.height}}) {
                const int gap = std::max(boost::polygon::yl(m.shape) - (y + reach), (y - reach) - boost::polygon::yh(m.shape));
                if (gap >= metal2_space_) continue;
                if (!worst || m.line < worst->line || gap < worst_gap) {
                    worst = &m;
                    worst_gap = gap;
                    worst_rail = rail;
                }
            }
        }
        if (!worst) return;
        const std::string pad = "the Metal2 pad of a Via1 on the " + worst_rail + " rail";
        if (worst_gap <= 0) {
            fail(worst->line, "Metal2 of net " + worst->net + " reaches onto " + pad + ", which extends V1_a/2 + V1_c1 (" +
                                  significant(reach / 1000.0, 6) + " um) either side of the rail line");
        }
        fail(worst->line, "Metal2 of net " + worst->net + " comes " + significant(worst_gap / 1000.0, 6) + " um from " + pad +
                              ", closer than Mn_b (" + significant(metal2_space_ / 1000.0, 6) + " um)");
    }

    // the area of each piece goes to the one net whose shapes on the layer overlap it
    std::map<std::string, long long> areas_by_net(const Region& pieces, const std::string& layer,
                                                  const std::string& what) const {
        using namespace boost::polygon::operators;
        std::map<std::string, long long> areas;
        const auto by_layer = out_.nets.find(layer);
        if (by_layer == out_.nets.end()) return areas;
        for (const geom::Polygon& polygon : geom::polygons(pieces)) {
            Region piece;
            piece.insert(polygon);
            std::string owner;
            for (const auto& [net, region] : by_layer->second) {
                Region common = piece & region;
                if (common.empty()) continue;
                if (!owner.empty()) {
                    const Rect box = geom::extent(piece);
                    fail(0, what + " at (" + significant(boost::polygon::xl(box) / 1000.0, 6) + ", " +
                                significant(boost::polygon::yl(box) / 1000.0, 6) + ") um joins nets " + owner + " and " + net);
                }
                owner = net;
            }
            if (!owner.empty()) areas[owner] += geom::area(piece);
        }
        return areas;
    }

    void ports() {
        out_.lef_class = !source_.taps.empty() ? "CORE WELLTAP" : source_.ports.empty() ? "CORE SPACER" : "CORE";
        // gates are GatPoly over Activ, and diffusions the Activ beside them, joined to a net by its contacts
        using namespace boost::polygon::operators;
        Region active = out_.layers["Activ.drawing"];
        Region poly = out_.layers["GatPoly.drawing"];
        Region gates = active & poly;
        Region diffusions = active - poly;
        const auto gate_areas = areas_by_net(gates, "GatPoly.drawing", "a gate");
        const auto diffusion_areas = areas_by_net(diffusions, "Cont.drawing", "a diffusion");
        for (const Port& p : source_.ports) {
            PortView view{p.name, p.direction, "SIGNAL"};
            if (const auto it = gate_areas.find(p.name); it != gate_areas.end()) view.gate_area = it->second;
            if (const auto it = diffusion_areas.find(p.name); it != diffusion_areas.end()) view.diffusion_area = it->second;
            if (p.direction == "INPUT" && view.gate_area == 0) fail(p.line, "input " + p.name + " reaches no gate");
            if (p.direction == "OUTPUT" && view.diffusion_area == 0) {
                fail(p.line, "output " + p.name + " reaches no contacted diffusion");
            }
            out_.ports.push_back(view);
        }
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
    long long metal1_area_ = 0;
    int via_ = 0, via_enclosure_ = 0, via_endcap_ = 0, metal2_width_ = 0, metal2_space_ = 0, metal2_enclosure_ = 0;
    int nwell_enclosure_ = 0, nwell_space_ = 0, psd_overhang_ = 0, end_extension_ = 0;
    int drain_extension_ = 0, psd_to_nfet_ = 0, psd_over_pfet_ = 0;
    int psd_space_ = 0, psd_tap_enclosure_ = 0, psd_contact_overlap_ = 0, psd_to_ntap_ = 0;

    int columns_ = 0;
    std::vector<int> x_;
    std::vector<std::array<std::string, 2>> gate_nets_;  // nmos and pmos row
    std::vector<int> gate_length_at_;
    int nmos_bottom_ = 0, pmos_top_ = 0;
    std::vector<Device> devices_;
    std::vector<Rect> rail_strips_;
    std::vector<Rect> taps_;
    std::vector<GatePart> gates_;
    std::map<std::pair<char, int>, int> centre_;

    struct Metal2 {
        int line = 0;
        std::string net;
        Rect shape;
    };
    std::vector<Metal2> metal2_;
};

}

// fills the notches that joined shapes of one net leave, which the kit measures as spaces
void close_notches(Slice& slice, const std::string& layer, int space) {
    const auto it = slice.nets.find(layer);
    if (it == slice.nets.end()) return;
    Region merged;
    for (auto& [net, region] : it->second) {
        using namespace boost::polygon::operators;
        const int half = space / 2;
        region.bloat(half, half, half, half);
        region.shrink(half, half, half, half);
        merged += region;
    }
    slice.layers[layer] = merged;
}

std::string first_short(const Slice& slice) {
    for (const auto& [layer, by_net] : slice.nets) {
        for (auto a = by_net.begin(); a != by_net.end(); ++a) {
            for (auto b = std::next(a); b != by_net.end(); ++b) {
                if (geom::touches(a->second, b->second)) return "nets " + a->first + " and " + b->first + " touch on " + layer;
            }
        }
    }
    return "";
}

Slice compile(const Source& source, const Template& slice, const geom::Rules& rules) {
    return Compiler(source, slice, rules).run();
}

}
