// =============================================================================
// slots.cpp : diffusion slot regions and their nets
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

namespace zurad::layout::detail {

void Builder::find_regions() {
    for (std::size_t index = 0; index < pieces_.size(); ++index) {
        const Piece& piece = pieces_[index];
        const auto& entries = entries_[piece.row];
        int start = slot(piece.first_column);
        for (int column = piece.first_column; column <= piece.last_column + 1; ++column) {
            const bool end = column > piece.last_column ||
                             entries[static_cast<std::size_t>(column)].kind == Entry::Kind::device;
            if (!end) continue;
            add_region(index, start, slot(column));
            start = slot(column + 1);
        }
    }

    std::map<std::string, int> regions_of_net;
    for (const auto& region : regions_) ++regions_of_net[region.net];
    for (auto& region : regions_) {
        region.contacted = regions_of_net[region.net] > 1 || schematic_.is_port(region.net) || is_gate(region.net);
        region.node = nodes_.add();
        const Piece& piece = pieces_[region.piece];
        const auto& entries = entries_[piece.row];
        for (int column : {region.first_slot / 2 - 1, region.last_slot / 2}) {
            if (column < piece.first_column || column > piece.last_column) continue;
            const Entry& entry = entries[static_cast<std::size_t>(column)];
            if (entry.kind == Entry::Kind::device) region.width = std::max(region.width, finger_of(entry));
        }
        if (region.contacted) region.width = std::max(region.width, 2 * frame_.activ_end);
    }
}

void Builder::add_region(std::size_t piece_index, int first_slot, int last_slot) {
    const Piece& piece = pieces_[piece_index];
    const auto& entries = entries_[piece.row];
    Region region{piece_index, first_slot, last_slot, "", "", false, -1};

    const int left_column = first_slot / 2 - 1;
    const int right_column = last_slot / 2;
    const Entry* left = left_column >= piece.first_column ? &entries[static_cast<std::size_t>(left_column)] : nullptr;
    const Entry* right = right_column <= piece.last_column ? &entries[static_cast<std::size_t>(right_column)] : nullptr;
    if (left != nullptr && right != nullptr && left->right_net() != right->left_net()) {
        refuse(left->device->name + " (" + column_text(left_column) + ") and " + right->device->name + " (" +
               column_text(right_column) + ") share the slot at grid " + std::to_string(first_slot) +
               " but disagree on its net: " + left->right_net() + " against " + right->left_net());
    }
    region.net = left != nullptr ? left->right_net() : right->left_net();
    region.where = "slot " + std::to_string(first_slot) + " of row " + std::to_string(piece.row) + " (" +
                   (left != nullptr ? left->device->name : right->device->name) + ")";
    regions_.push_back(region);
}

bool Builder::is_gate(const std::string& net) const {
    return std::any_of(schematic_.devices.begin(), schematic_.devices.end(),
                       [&](const spice::Device& device) { return device.gate == net; });
}

// An output may also drive gates (a keeper), so it is told by its diffusion.
bool Builder::is_diffusion(const std::string& net) const {
    return std::any_of(schematic_.devices.begin(), schematic_.devices.end(),
                       [&](const spice::Device& device) { return device.drain == net || device.source == net; });
}

}  // namespace zurad::layout::detail
