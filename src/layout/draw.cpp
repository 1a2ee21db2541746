// =============================================================================
// draw.cpp : resolved plan drawn into the cell
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

#include "tech/sg13g2.hpp"

namespace zurad::layout::detail {

namespace layer = tech::layer;

void Builder::draw() {
    geom::Cell& cell = result_.cell;
    result_.site = frame_.site;
    result_.frame = frame_.name;

    for (const auto& box : activ_boxes()) {
        const Piece& piece = pieces_[box.first];
        cell.add_box(layer::Activ, box.second);
        result_.diffusion.push_back({piece.half, piece.polarity, box.second});
    }
    for (const auto& shape : poly_) cell.add_box(layer::GatPoly, shape.box);
    for (const auto& contact : contacts_) {
        cell.add_box(layer::Cont, contact.box);
        result_.contacts.push_back(contact);
    }
    for (const auto& shape : metal_) {
        cell.add_box(layer::Metal1, shape.box);
        result_.metal1.push_back({shape.net, shape.box});
        if (shape.kind == Kind::pin) add_pin(shape.net, shape.box, is_diffusion(shape.net), false);
        if (shape.kind == Kind::rail) add_pin(shape.net, shape.box, false, true);
    }

    for (const auto& device : schematic_.devices) {
        if (schematic_.is_port(device.gate)) {
            result_.gate_area_um2[device.gate] +=
                static_cast<double>(device.width_nm) * static_cast<double>(device.length_nm) * 1e-6;
        }
    }
    draw_frame();
}

// Each slot region at its own width with Activ past its ends, and each
// device from slot centre to slot centre at its finger width. A piece of
// one width is drawn as one box.
std::vector<std::pair<std::size_t, Box>> Builder::activ_boxes() const {
    std::vector<std::vector<Box>> by_piece(pieces_.size());
    for (const auto& region : regions_) {
        const Piece& piece = pieces_[region.piece];
        const Band band = band_of(piece, region.width);
        by_piece[region.piece].push_back(local(piece.half, x(region.first_slot) - frame_.activ_end, band.low,
                                               x(region.last_slot) + frame_.activ_end, band.high));
    }
    for (std::size_t index = 0; index < pieces_.size(); ++index) {
        const Piece& piece = pieces_[index];
        const auto& entries = entries_[piece.row];
        for (int column = piece.first_column; column <= piece.last_column; ++column) {
            const Entry& entry = entries[static_cast<std::size_t>(column)];
            if (entry.kind != Entry::Kind::device) continue;
            const Band band = band_of(piece, finger_of(entry));
            by_piece[index].push_back(local(piece.half, x(slot(column)), band.low, x(slot(column + 1)), band.high));
        }
    }

    std::vector<std::pair<std::size_t, Box>> boxes;
    for (std::size_t index = 0; index < pieces_.size(); ++index) {
        const auto& list = by_piece[index];
        const bool even = std::all_of(list.begin(), list.end(), [&](const Box& box) {
            return box.y0 == list.front().y0 && box.y1 == list.front().y1;
        });
        if (even) {
            boxes.emplace_back(index, pieces_[index].box);
        } else {
            for (const auto& box : list) boxes.emplace_back(index, box);
        }
    }
    return boxes;
}

void Builder::add_pin(const std::string& net, const Box& box, bool output, bool supply) {
    result_.cell.add_box(layer::Metal1Pin, box);
    result_.cell.add_label(layer::Metal1Text, net, {(box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2});
    result_.pins.push_back({net, box, output, supply});
}

}  // namespace zurad::layout::detail
