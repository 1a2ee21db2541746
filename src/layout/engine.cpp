// =============================================================================
// engine.cpp : symbolic device rows turned into SG13G2 layout
// =============================================================================
#include "layout/engine.hpp"

#include <algorithm>
#include <stdexcept>

#include "tech/sg13g2.hpp"

namespace zurad::layout {

namespace L = tech::layer;
namespace R = tech::rule;
namespace F = tech::frame;

// -----------------------------------------------------------------------------
// Template
// -----------------------------------------------------------------------------
Template Template::double_row() {
    Template frame;
    frame.tracks = {
        {"rail", 0},        {"n_low", 870},  {"n_high", 1290}, {"gap", 1750},
        {"p_low", 2210},    {"p_mid", 2620}, {"p_high", 3030}, {"middle", F::row_height},
    };
    return frame;
}

Coord Template::row_height() const { return F::row_height; }

Coord Template::height() const { return 2 * F::row_height; }

Coord Template::track(const std::string& name) const {
    auto found = tracks.find(name);
    if (found == tracks.end()) throw std::invalid_argument("unknown track '" + name + "'");
    return found->second;
}

// -----------------------------------------------------------------------------
// Builder
// -----------------------------------------------------------------------------
namespace {

constexpr Coord kContactHalf = R::Cnt_a / 2;
constexpr Coord kWireHalf = R::M1_a / 2;
constexpr Coord kStubHalf = R::Cnt_a / 2 + R::M1_c1;      // contact metal, end caps along the line
constexpr Coord kPolyPadHalf = R::Cnt_a / 2 + R::Cnt_d;
constexpr Coord kActivEnd = R::Cnt_a / 2 + R::Cnt_c;       // slot centre to row end
constexpr Coord kTieGapHalf = R::Gat_a / 2 + R::Gat_d;     // poly crossing the split tie
constexpr Coord kTieLow = F::row_height - F::tie_half;
constexpr Coord kTieHigh = F::row_height + F::tie_half;

class Builder {
public:
    Builder(const Plan& plan, const Template& frame) : plan_(plan), frame_(frame), result_(plan.name) {
        validate();
        result_.width = plan.sites * F::site_width;
        result_.height = frame.height();
        place_grid();
    }

    Layout run() {
        rows();
        gates();
        gate_areas();
        bridges();
        contacts();
        wires();
        pins();
        frame_shapes();
        return std::move(result_);
    }

private:
    // ---- checks on the plan --------------------------------------------------
    void validate() const {
        if (plan_.sites <= 0) throw std::invalid_argument(plan_.name + ": no sites");
        if (plan_.rows.empty()) throw std::invalid_argument(plan_.name + ": no device rows");
        const int last_index = 2 * static_cast<int>(plan_.columns.size());
        for (const auto& row : plan_.rows) {
            if (row.first % 2 != 0 || row.last % 2 != 0 || row.first >= row.last || row.first < 0 ||
                row.last > last_index) {
                throw std::invalid_argument(plan_.name + ": a device row must run between two slots");
            }
        }
        for (const auto& contact : plan_.contacts) {
            check_index(contact.x);
            frame_.track(contact.track);
        }
        for (const auto& wire : plan_.wires) {
            if (wire.points.size() < 2) throw std::invalid_argument(plan_.name + ": wire of net " + wire.net + " has one point");
            for (std::size_t i = 0; i < wire.points.size(); ++i) {
                check_index(wire.points[i].first);
                frame_.track(wire.points[i].second);
                if (i > 0 && wire.points[i].first != wire.points[i - 1].first &&
                    wire.points[i].second != wire.points[i - 1].second) {
                    throw std::invalid_argument(plan_.name + ": diagonal segment in net " + wire.net);
                }
            }
        }
        for (const auto& pin : plan_.pins) {
            check_index(pin.x_from);
            check_index(pin.x_to);
            if (pin.x_from > pin.x_to || pin.low >= pin.high) {
                throw std::invalid_argument(plan_.name + ": pin " + pin.net + " is empty");
            }
        }
        for (const auto& bridge : plan_.bridges) {
            if (bridge.from % 2 == 0 || bridge.to % 2 == 0 || bridge.from >= bridge.to) {
                throw std::invalid_argument(plan_.name + ": a bridge joins two gate columns");
            }
            if (gate_net(bridge.half, bridge.from) != gate_net(bridge.half, bridge.to) ||
                gate_net(bridge.half, bridge.from).empty()) {
                throw std::invalid_argument(plan_.name + ": a bridge joins gates of one net");
            }
        }
    }

    void check_index(int index) const {
        if (index < 0 || index > 2 * static_cast<int>(plan_.columns.size())) {
            throw std::invalid_argument(plan_.name + ": grid index " + std::to_string(index) + " outside the cell");
        }
    }

    // ---- coordinates ---------------------------------------------------------
    void place_grid() {
        int low = plan_.rows.front().first;
        int high = plan_.rows.front().last;
        for (const auto& row : plan_.rows) {
            low = std::min(low, row.first);
            high = std::max(high, row.last);
        }
        const Coord span = (high - low) * frame_.pitch;
        Coord origin = (result_.width - span) / 2 - low * frame_.pitch;
        origin -= origin % R::grid;
        origin_ = origin;
        if (x(low) - kActivEnd < R::Act_b / 2 || x(high) + kActivEnd > result_.width - R::Act_b / 2) {
            throw std::invalid_argument(plan_.name + ": device rows do not fit in " + std::to_string(plan_.sites) + " sites");
        }
    }

    Coord x(int index) const { return origin_ + index * frame_.pitch; }

    // local y to global box, mirrored in the upper half
    Box local(Half half, Coord x0, Coord y0, Coord x1, Coord y1) const {
        if (half == Half::lower) return Box::from_corners(x0, y0, x1, y1);
        const Coord top = result_.height;
        return Box::from_corners(x0, top - y0, x1, top - y1);
    }

    const std::string& gate_net(Half half, int index) const {
        static const std::string none;
        if (index % 2 == 0) return none;
        const auto& column = plan_.columns.at(static_cast<std::size_t>(index / 2));
        return half == Half::lower ? column.lower : column.upper;
    }

    bool crossing(int column) const {
        const auto& entry = plan_.columns[static_cast<std::size_t>(column)];
        return !entry.lower.empty() && entry.lower == entry.upper;
    }

    void metal(const std::string& net, const Box& box) {
        result_.cell.add_box(L::Metal1, box);
        result_.metal1.push_back({net, box});
    }

    // ---- devices -------------------------------------------------------------
    void rows() {
        for (const auto& row : plan_.rows) {
            const bool nmos = row.polarity == Polarity::n;
            const Coord low = nmos ? frame_.nmos_low : frame_.pmos_low;
            const Coord high = nmos ? frame_.nmos_high : frame_.pmos_high;
            const Box box = local(row.half, x(row.first) - kActivEnd, low, x(row.last) + kActivEnd, high);
            result_.cell.add_box(L::Activ, box);
            result_.diffusion.push_back({row.half, row.polarity, box});
        }
    }

    Coord gate_bottom(Half half, int index) const {
        for (const auto& bridge : plan_.bridges) {
            if (bridge.half == half && bridge.outer && (bridge.from == index || bridge.to == index)) {
                return frame_.outer_bridge_low;
            }
        }
        return frame_.nmos_low - R::Gat_c;
    }

    void gates() {
        for (std::size_t column = 0; column < plan_.columns.size(); ++column) {
            const int index = 2 * static_cast<int>(column) + 1;
            const Coord left = x(index) - R::Gat_a / 2;
            const Coord right = x(index) + R::Gat_a / 2;
            const Coord top = frame_.pmos_high + R::Gat_c;
            if (crossing(static_cast<int>(column))) {
                const Coord bottom = gate_bottom(Half::lower, index);
                const Coord far_end = result_.height - gate_bottom(Half::upper, index);
                result_.cell.add_box(L::GatPoly, Box{left, bottom, right, far_end});
                continue;
            }
            for (Half half : {Half::lower, Half::upper}) {
                if (gate_net(half, index).empty()) continue;
                result_.cell.add_box(L::GatPoly, local(half, left, gate_bottom(half, index), right, top));
            }
        }
    }

    // gate area of each input, the poly column over the rows of its half
    void gate_areas() {
        for (const auto& row : plan_.rows) {
            const Coord width = row.polarity == Polarity::n ? frame_.nmos_high - frame_.nmos_low
                                                            : frame_.pmos_high - frame_.pmos_low;
            for (int index = row.first + 1; index < row.last; index += 2) {
                const std::string& net = gate_net(row.half, index);
                if (net.empty()) continue;
                result_.gate_area_um2[net] += static_cast<double>(width) * R::Gat_a * 1e-6;
            }
        }
    }

    void bridges() {
        for (const auto& bridge : plan_.bridges) {
            const Coord low = bridge.outer ? frame_.outer_bridge_low : frame_.inner_bridge_centre - R::Gat_a / 2;
            result_.cell.add_box(L::GatPoly, local(bridge.half, x(bridge.from) - R::Gat_a / 2, low,
                                                   x(bridge.to) + R::Gat_a / 2, low + R::Gat_a));
        }
    }

    // ---- contacts and Metal1 -------------------------------------------------
    void contacts() {
        for (const auto& contact : plan_.contacts) {
            const Coord cx = x(contact.x);
            const Coord cy = frame_.track(contact.track);
            result_.cell.add_box(L::Cont, local(contact.half, cx - kContactHalf, cy - kContactHalf, cx + kContactHalf,
                                                cy + kContactHalf));
            if (!gate_net(contact.half, contact.x).empty()) {
                if (gate_net(contact.half, contact.x) != contact.net) {
                    throw std::invalid_argument(plan_.name + ": poly contact of " + contact.net + " on gate " +
                                                gate_net(contact.half, contact.x));
                }
                result_.cell.add_box(L::GatPoly, local(contact.half, cx - kPolyPadHalf, cy - kPolyPadHalf,
                                                       cx + kPolyPadHalf, cy + kPolyPadHalf));
            }
            metal(contact.net, local(contact.half, cx - kWireHalf, cy - kStubHalf, cx + kWireHalf, cy + kStubHalf));
        }
    }

    void wires() {
        for (const auto& wire : plan_.wires) {
            for (std::size_t i = 1; i < wire.points.size(); ++i) {
                const Coord ax = x(wire.points[i - 1].first);
                const Coord ay = frame_.track(wire.points[i - 1].second);
                const Coord bx = x(wire.points[i].first);
                const Coord by = frame_.track(wire.points[i].second);
                metal(wire.net, local(wire.half, std::min(ax, bx) - kWireHalf, std::min(ay, by) - kWireHalf,
                                      std::max(ax, bx) + kWireHalf, std::max(ay, by) + kWireHalf));
            }
        }
    }

    void pins() {
        for (const auto& pin : plan_.pins) {
            const Box box = local(pin.half, x(pin.x_from) - pin.width / 2, pin.low, x(pin.x_to) + pin.width / 2,
                                  pin.high);
            metal(pin.net, box);
            add_pin(pin.net, box, pin.output, false);
        }
    }

    void add_pin(const std::string& net, const Box& box, bool output, bool supply) {
        result_.cell.add_box(L::Metal1Pin, box);
        result_.cell.add_label(L::Metal1Text, net, {(box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2});
        result_.pins.push_back({net, box, output, supply});
    }

    // ---- rails, ties, wells and implants -------------------------------------
    void frame_shapes() {
        const Coord width = result_.width;
        const Coord top = result_.height;
        const Coord row = frame_.row_height();

        for (Coord rail : {Coord{0}, top}) {
            const Box metal_box{0, rail - F::rail_half, width, rail + F::rail_half};
            metal("VSS", metal_box);
            add_pin("VSS", metal_box, false, true);
            result_.cell.add_box(L::Activ, Box{0, rail - F::tie_half, width, rail + F::tie_half});
            result_.cell.add_box(L::pSD, Box{-F::psd_side, rail - F::tie_psd_half, width + F::psd_side,
                                             rail + F::tie_psd_half});
            for (Coord cx = F::tie_cont_offset; cx < width; cx += F::tie_cont_pitch) {
                result_.cell.add_box(L::Cont, Box::centred(cx, rail, R::Cnt_a, R::Cnt_a));
            }
        }

        const Box middle{0, row - F::rail_half, width, row + F::rail_half};
        metal("VDD", middle);
        add_pin("VDD", middle, false, true);
        split_tie();

        result_.cell.add_box(L::NWell, Box{-F::nwell_side, F::nwell_low, width + F::nwell_side, top - F::nwell_low});
        for (Half half : {Half::lower, Half::upper}) {
            result_.cell.add_box(L::pSD, local(half, -F::psd_side, F::psd_low, width + F::psd_side, F::psd_high));
        }
        result_.cell.add_box(L::prBoundary, Box{0, 0, width, top});
    }

    // the n-well tie under the middle rail, opened where an input crosses on poly
    void split_tie() {
        std::vector<std::pair<Coord, Coord>> gaps;
        for (std::size_t column = 0; column < plan_.columns.size(); ++column) {
            if (!crossing(static_cast<int>(column))) continue;
            const Coord centre = x(2 * static_cast<int>(column) + 1);
            gaps.emplace_back(centre - kTieGapHalf, centre + kTieGapHalf);
        }
        std::sort(gaps.begin(), gaps.end());

        Coord start = 0;
        gaps.emplace_back(result_.width, result_.width);
        for (const auto& [gap_low, gap_high] : gaps) {
            tie_segment(start, gap_low);
            start = gap_high;
        }
    }

    void tie_segment(Coord low, Coord high) {
        const Coord length = high - low;
        if (length <= 0) return;
        const double area = static_cast<double>(length) * (kTieHigh - kTieLow);
        const Coord reach = kContactHalf + R::Cnt_c;
        std::vector<Coord> centres;
        for (Coord cx = F::tie_cont_offset; cx < result_.width; cx += F::tie_cont_pitch) {
            if (cx - reach >= low && cx + reach <= high) centres.push_back(cx);
        }
        if (centres.empty() && length >= 2 * reach) {
            Coord centre = (low + high) / 2;
            centres.push_back(centre - centre % R::grid);
        }
        // a piece too small to hold a contact or to meet Act.d is left out
        if (centres.empty() || area < tech::Act_d_nm2) {
            if (low == 0 || high == result_.width) {
                throw std::invalid_argument(plan_.name + ": tie at the cell side too short to abut");
            }
            return;
        }
        result_.cell.add_box(L::Activ, Box{low, kTieLow, high, kTieHigh});
        for (Coord cx : centres) {
            result_.cell.add_box(L::Cont, Box::centred(cx, frame_.row_height(), R::Cnt_a, R::Cnt_a));
        }
    }

    const Plan& plan_;
    const Template& frame_;
    Layout result_;
    Coord origin_ = 0;
};

}  // namespace

// -----------------------------------------------------------------------------
// Half spacing
// -----------------------------------------------------------------------------
Spacing Layout::half_spacing() const {
    auto pick = [&](Half half, bool any, Polarity polarity) {
        std::vector<Box> boxes;
        for (const auto& piece : diffusion) {
            if (piece.half == half && (any || piece.polarity == polarity)) boxes.push_back(piece.box);
        }
        return boxes;
    };
    Spacing spacing;
    spacing.halves_nm = geom::least_spacing(pick(Half::lower, true, Polarity::n), pick(Half::upper, true, Polarity::n));
    spacing.opposite_polarity_nm =
        std::min(geom::least_spacing(pick(Half::lower, false, Polarity::n), pick(Half::upper, false, Polarity::p)),
                 geom::least_spacing(pick(Half::lower, false, Polarity::p), pick(Half::upper, false, Polarity::n)));
    return spacing;
}

Layout build(const Plan& plan, const Template& frame) { return Builder(plan, frame).run(); }

}  // namespace zurad::layout
