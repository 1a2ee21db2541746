// =============================================================================
// columns.cpp : column steps and x coordinates
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

namespace zurad::layout::detail {

// -----------------------------------------------------------------------------
// Column steps
// -----------------------------------------------------------------------------
// Each step between neighbouring grid indices is the least step of its
// gate, widened wherever Metal1 of two nets on the two indices would come
// closer than M1.b. Contact stubs are foreseen on the tracks that
// add_contacts() will use: inside the diffusion and crossed by no other
// net's path. A poly pad needs no step of its own, because Cnt.e already
// keeps it from every diffusion contact by more than Cnt.f.
void Builder::space_columns() {
    std::vector<Reach> reaches;
    reach_contacts(reaches);
    reach_paths(reaches);

    const int last = 2 * columns_;
    steps_.assign(static_cast<std::size_t>(std::max(last, 0)), 0);
    for (int index = 0; index < last; ++index) {
        const int column = (index % 2 == 1 ? index : index + 1) / 2;
        Coord step = frame_.least_step(length_of(column));
        for (const auto& one : reaches) {
            if (one.index != index) continue;
            for (const auto& other : reaches) {
                if (other.index != index + 1) continue;
                step = std::max(step, clearance(one, other));
            }
        }
        steps_[static_cast<std::size_t>(index)] = ceil_to_grid(step);
    }
    keep_notches_from_gates();
}

// A slot wider than the device beside it leaves a notch in the Activ, and
// the gate's poly beyond the narrow device must keep Gat.d from it.
void Builder::keep_notches_from_gates() {
    for (const auto& region : regions_) {
        const Piece& piece = pieces_[region.piece];
        const auto& entries = entries_[piece.row];
        const std::pair<int, int> sides[] = {{region.first_slot / 2 - 1, region.first_slot - 1},
                                             {region.last_slot / 2, region.last_slot}};
        for (const auto& [column, step] : sides) {
            if (column < piece.first_column || column > piece.last_column) continue;
            const Entry& entry = entries[static_cast<std::size_t>(column)];
            if (entry.kind != Entry::Kind::device || finger_of(entry) >= region.width) continue;
            auto& size = steps_[static_cast<std::size_t>(step)];
            size = std::max(size, ceil_to_grid(frame_.activ_end + frame_.poly_to_activ + length_of(column) / 2));
        }
    }
}

Coord Builder::clearance(const Reach& one, const Reach& other) const {
    const Coord apart = std::max(one.low, other.low) - std::min(one.high, other.high);
    if (one.net != other.net && apart < frame_.metal_space) return one.half + frame_.metal_space + other.half;
    return 0;
}

void Builder::reach_contacts(std::vector<Reach>& reaches) const {
    for (const auto& region : regions_) {
        if (!region.contacted) continue;
        const Piece& piece = pieces_[region.piece];
        const Band band = band_of(piece, region.width);
        Coord low = 0;
        Coord high = -1;
        for (const auto& track : frame_.contact_tracks(piece.polarity)) {
            const Coord cy = frame_.track(track);
            if (cy - frame_.activ_end < band.low || cy + frame_.activ_end > band.high) continue;
            const Coord y = global_y(piece.half, cy);
            if (crossed(region.centre(), y - frame_.stub_half, y + frame_.stub_half, region.net)) continue;
            if (high < low) low = high = y;
            low = std::min(low, y);
            high = std::max(high, y);
        }
        if (high < low) continue;
        reaches.push_back(Reach{region.centre(), low - frame_.stub_half, high + frame_.stub_half,
                                frame_.wire_width / 2, region.net});
    }
}

// every route and pin of the plan with its Metal1 width
std::vector<std::pair<Pin, Coord>> Builder::plan_paths() const {
    std::vector<std::pair<Pin, Coord>> paths;
    for (const auto& route : plan_.routes) paths.emplace_back(Pin{route.half, route.net, route.points}, frame_.wire_width);
    for (const auto& pin : plan_.pins) paths.emplace_back(pin, frame_.pin_width);
    return paths;
}

// whether a path of another net covers a grid index between two heights
bool Builder::crossed(int index, Coord low, Coord high, const std::string& net) const {
    const auto paths = plan_paths();
    return std::any_of(paths.begin(), paths.end(), [&](const auto& entry) {
        const auto& [path, width] = entry;
        if (path.net == net) return false;
        for (std::size_t number = 1; number < path.points.size(); ++number) {
            const Point& one = path.points[number - 1];
            const Point& other = path.points[number];
            if (!frame_.has_track(one.track) || !frame_.has_track(other.track)) continue;
            const Coord y_one = global_y(path.half, frame_.track(one.track));
            const Coord y_other = global_y(path.half, frame_.track(other.track));
            const Coord reach_y = y_one == y_other ? width / 2 : frame_.wire_width / 2;
            const bool across = std::min(one.index, other.index) <= index && index <= std::max(one.index, other.index);
            const bool meets = std::min(y_one, y_other) - reach_y <= high && low <= std::max(y_one, y_other) + reach_y;
            if (across && meets) return true;
        }
        return false;
    });
}

// Vertical pieces stand on their index; a horizontal piece only meets the
// next index with its ends.
void Builder::reach_paths(std::vector<Reach>& reaches) const {
    for (const auto& [path, width] : plan_paths()) {
        const Coord across = width / 2;
        const Coord along = frame_.wire_width / 2;
        for (std::size_t number = 0; number < path.points.size(); ++number) {
            const Point& point = path.points[number];
            if (!frame_.has_track(point.track)) continue;
            const Coord y = global_y(path.half, frame_.track(point.track));
            if (point.index % 2 == 1 && frame_.poly_contact_track(point.track)) {
                reaches.push_back(Reach{point.index, y - frame_.stub_half, y + frame_.stub_half,
                                        frame_.wire_width / 2, path.net});
            }
            if (number == 0) continue;
            const Point& before = path.points[number - 1];
            if (!frame_.has_track(before.track)) continue;
            const Coord y_before = global_y(path.half, frame_.track(before.track));
            if (before.index == point.index) {
                reaches.push_back(Reach{point.index, std::min(y, y_before) - along, std::max(y, y_before) + along,
                                        across, path.net});
            } else {
                for (int end : {before.index, point.index}) {
                    reaches.push_back(Reach{end, y - across, y + across, along, path.net});
                }
            }
        }
    }
}

// -----------------------------------------------------------------------------
// Coordinates
// -----------------------------------------------------------------------------
void Builder::place() {
    result_.width = plan_.sites * frame_.site.width;
    result_.height = frame_.height();
    if (pieces_.empty()) return;

    offsets_.assign(steps_.size() + 1, 0);
    for (std::size_t index = 0; index < steps_.size(); ++index) offsets_[index + 1] = offsets_[index] + steps_[index];

    Coord low = offsets_.back();
    Coord high = 0;
    for (const auto& piece : pieces_) {
        low = std::min(low, offsets_[static_cast<std::size_t>(slot(piece.first_column))]);
        high = std::max(high, offsets_[static_cast<std::size_t>(slot(piece.last_column + 1))]);
    }
    origin_ = floor_to_grid((result_.width - (high - low)) / 2) - low;

    for (auto& piece : pieces_) {
        const Band band = band_of(piece);
        const Coord left = x(slot(piece.first_column)) - frame_.activ_end;
        const Coord right = x(slot(piece.last_column + 1)) + frame_.activ_end;
        if (left < frame_.side_margin || right > result_.width - frame_.side_margin) {
            const int column = left < frame_.side_margin ? piece.first_column : piece.last_column;
            refuse(device_at(piece.row, column) + " (" + column_text(column) + ") of row " +
                   std::to_string(piece.row) + " reaches past the cell edge of " + std::to_string(plan_.sites) +
                   " sites");
        }
        piece.box = local(piece.half, left, band.low, right, band.high);
    }
}

// grid indices outside the plan are refused before any drawing asks for them
Coord Builder::x(int index) const {
    const auto at = static_cast<std::size_t>(std::clamp(index, 0, static_cast<int>(offsets_.size()) - 1));
    return origin_ + offsets_[at];
}

Coord Builder::global_y(Half half, Coord y) const { return half == Half::lower ? y : result_.height - y; }

Box Builder::local(Half half, Coord x0, Coord y0, Coord x1, Coord y1) const {
    return Box::from_corners(x0, global_y(half, y0), x1, global_y(half, y1));
}

std::string Builder::device_at(std::size_t row, int column) const {
    const Entry& entry = entries_[row][static_cast<std::size_t>(column)];
    return entry.device != nullptr ? entry.device->name : "no device";
}

}  // namespace zurad::layout::detail
