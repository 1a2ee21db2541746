// =============================================================================
// rails.cpp : supply rails, ties, wells and implants
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

#include "tech/sg13g2.hpp"

namespace zurad::layout::detail {

namespace layer = tech::layer;

// -----------------------------------------------------------------------------
// Rails
// -----------------------------------------------------------------------------
void Builder::add_rails() {
    std::vector<std::pair<std::string, Coord>> rails = {{kGround, 0}, {kPower, frame_.row_height}};
    if (frame_.halves == 2) rails.emplace_back(kGround, result_.height);
    std::map<std::string, int> first_node;
    for (const auto& [net, y] : rails) {
        const int node = nodes_.add();
        metal_.push_back(Shape{net, Box{0, y - frame_.rail_half, result_.width, y + frame_.rail_half}, Kind::rail,
                               net + " rail", node});
        // both VSS rails of a double row are joined by the level above
        if (first_node.count(net)) nodes_.join(node, first_node[net]);
        first_node.emplace(net, node);
    }
}

// -----------------------------------------------------------------------------
// Ties, wells and implants
// -----------------------------------------------------------------------------
void Builder::draw_frame() {
    geom::Cell& cell = result_.cell;
    const Coord width = result_.width;
    const Coord top = result_.height;
    const Coord row = frame_.row_height;

    std::vector<Coord> ground_rails = {0};
    if (frame_.halves == 2) ground_rails.push_back(top);
    for (Coord rail : ground_rails) {
        cell.add_box(layer::pSD, Box{-frame_.psd_side, rail - frame_.tie_psd_half, width + frame_.psd_side,
                                     rail + frame_.tie_psd_half});
        tie(kGround, rail, {{0, width}});
    }
    tie(kPower, row, tie_pieces());

    const Coord nwell_top = frame_.halves == 2 ? top - frame_.nwell_low : row + frame_.nwell_over_tie;
    cell.add_box(layer::NWell, Box{-frame_.nwell_side, frame_.nwell_low, width + frame_.nwell_side, nwell_top});
    for (int half = 0; half < frame_.halves; ++half) {
        cell.add_box(layer::pSD, local(half == 0 ? Half::lower : Half::upper, -frame_.psd_side, frame_.psd.low,
                                       width + frame_.psd_side, frame_.psd.high));
    }
    cell.add_box(layer::prBoundary, Box{0, 0, width, top});
}

// the n-well tie, opened where a poly line crosses the VDD rail
std::vector<std::pair<Coord, Coord>> Builder::tie_pieces() const {
    std::vector<std::pair<Coord, Coord>> gaps;
    for (const auto& line : lines_) {
        if (line.low < frame_.row_height && frame_.row_height < line.high) {
            const Coord half = length_of((line.column - 1) / 2) / 2 + frame_.poly_to_activ;
            gaps.emplace_back(x(line.column) - half, x(line.column) + half);
        }
    }
    std::sort(gaps.begin(), gaps.end());

    std::vector<std::pair<Coord, Coord>> pieces;
    Coord start = 0;
    gaps.emplace_back(result_.width, result_.width);
    for (const auto& [gap_low, gap_high] : gaps) {
        if (gap_low > start) pieces.emplace_back(start, gap_low);
        start = gap_high;
    }
    return pieces;
}

void Builder::tie(const std::string& net, Coord y, const std::vector<std::pair<Coord, Coord>>& pieces) {
    const Coord width = result_.width;
    const Coord reach = frame_.activ_end;
    for (const auto& [low, high] : pieces) {
        const double area = static_cast<double>(high - low) * static_cast<double>(2 * frame_.tie_half);
        std::vector<Coord> centres;
        for (Coord cx = frame_.tie_contact_offset; cx < width; cx += frame_.tie_contact_pitch) {
            if (cx - reach >= low && cx + reach <= high) centres.push_back(cx);
        }
        // A piece between two crossings that holds no contact place of the
        // site grid takes one contact at its middle instead.
        if (centres.empty() && high - low >= 2 * reach) centres.push_back(floor_to_grid((low + high) / 2));

        // a piece too small to hold a contact or to meet Act.d is left out
        if (centres.empty() || area < frame_.tie_least_area_nm2) {
            if (low == 0 || high == width) refuse("tie at the cell side too short to abut");
            continue;
        }
        result_.cell.add_box(layer::Activ, Box{low, y - frame_.tie_half, high, y + frame_.tie_half});
        for (Coord cx : centres) {
            const Box contact = Box::centred(cx, y, frame_.contact_size, frame_.contact_size);
            result_.cell.add_box(layer::Cont, contact);
            result_.contacts.push_back({net, contact});
        }
    }
}

}  // namespace zurad::layout::detail
