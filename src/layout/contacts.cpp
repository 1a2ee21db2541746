// =============================================================================
// contacts.cpp : diffusion contacts of the slot regions
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

namespace zurad::layout::detail {

// Every slot whose net reaches beyond it gets a contact on each track of its
// row that lies inside the diffusion and that no other net's metal crosses.
void Builder::add_contacts() {
    for (auto& region : regions_) {
        if (!region.contacted) continue;
        const Piece& piece = pieces_[region.piece];
        const Coord cx = x(region.centre());

        const Band band = band_of(piece, region.width);
        std::vector<std::vector<Coord>> groups(1);
        for (const auto& track : frame_.contact_tracks(piece.polarity)) {
            const Coord local_y = frame_.track(track);
            const Coord cy = global_y(piece.half, local_y);
            const bool inside = local_y - frame_.activ_end >= band.low && local_y + frame_.activ_end <= band.high;
            const Box stub = Box::centred(cx, cy, frame_.wire_width, 2 * frame_.stub_half);
            const bool blocked = std::any_of(metal_.begin(), metal_.end(), [&](const Shape& shape) {
                return shape.net != region.net && shape.box.touches(stub);
            });
            if (inside && !blocked) {
                groups.back().push_back(cy);
            } else if (!groups.back().empty()) {
                groups.emplace_back();
            }
        }
        if (groups.back().empty()) groups.pop_back();
        if (groups.empty()) {
            refuse(region.where + ": net " + region.net + " leaves the slot, but no contact track in it is free");
        }

        for (const auto& group : groups) {
            const auto [low, high] = std::minmax_element(group.begin(), group.end());
            const int stub_node = nodes_.add();
            metal_.push_back(Shape{region.net,
                                   Box{cx - frame_.wire_width / 2, *low - frame_.stub_half,
                                       cx + frame_.wire_width / 2, *high + frame_.stub_half},
                                   Kind::stub, "contacts of " + region.where, stub_node});
            nodes_.join(stub_node, region.node);
            for (Coord cy : group) {
                contacts_.push_back(NetShape{region.net, Box::centred(cx, cy, frame_.contact_size, frame_.contact_size)});
            }
        }
    }
}

}  // namespace zurad::layout::detail
