// =============================================================================
// poly.cpp : poly lines, cuts, joins and poly contacts
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

namespace zurad::layout::detail {

// -----------------------------------------------------------------------------
// Poly lines
// -----------------------------------------------------------------------------
std::vector<Builder::Place> Builder::places() const {
    std::vector<Place> list = {{Half::lower, Polarity::n}, {Half::lower, Polarity::p}};
    if (frame_.halves == 2) {
        list.push_back({Half::upper, Polarity::p});
        list.push_back({Half::upper, Polarity::n});
    }
    return list;
}

// the piece at a place and column, if any
const Piece* Builder::piece_at(const Place& place, int column) const {
    for (const auto& piece : pieces_) {
        if (piece.half == place.half && piece.polarity == place.polarity && piece.first_column <= column &&
            column <= piece.last_column) {
            return &piece;
        }
    }
    return nullptr;
}

bool Builder::cut_between(int column, std::size_t below) const {
    const CutPlace place = below == 0 ? CutPlace::lower : below == 1 ? CutPlace::middle : CutPlace::upper;
    return std::any_of(plan_.cuts.begin(), plan_.cuts.end(),
                       [&](const Cut& cut) { return cut.column == gate(column) && cut.place == place; });
}

void Builder::find_lines() {
    for (const auto& cut : plan_.cuts) {
        if (cut.column % 2 == 0 || cut.column < 1 || cut.column > 2 * columns_ - 1) {
            refuse("cut at grid " + std::to_string(cut.column) + " is not on a gate column");
        }
        if (cut.place != CutPlace::lower && frame_.halves < 2) refuse("cut beyond the lower half of a single row");
    }

    const auto list = places();
    for (int column = 0; column < columns_; ++column) {
        Line* line = nullptr;
        std::size_t last_place = 0;
        const Entry* last_entry = nullptr;
        for (std::size_t index = 0; index < list.size(); ++index) {
            const Piece* piece = piece_at(list[index], column);
            if (piece == nullptr) continue;
            const Entry& entry = entries_[piece->row][static_cast<std::size_t>(column)];
            if (entry.kind != Entry::Kind::device) continue;

            bool joined = line != nullptr;
            for (std::size_t between = last_place; joined && between < index; ++between) {
                if (cut_between(column, between)) joined = false;
            }
            if (joined) {
                for (std::size_t between = last_place + 1; between < index; ++between) {
                    const Piece* crossed = piece_at(list[between], column);
                    if (crossed != nullptr) {
                        refuse(column_text(column) + ": the poly from " + last_entry->device->name + " to " +
                               entry.device->name + " would cross row " + std::to_string(crossed->row) +
                               ", which has no device there; cut the line");
                    }
                }
                if (entry.device->gate != line->net) {
                    refuse(column_text(column) + ": " + last_entry->device->name + " and " + entry.device->name +
                           " lie on one unbroken poly line but have the gates " + line->net + " and " +
                           entry.device->gate);
                }
                line->where += ", " + entry.device->name;
            } else {
                lines_.push_back(Line{gate(column), entry.device->gate, "",
                                      piece->box.y0 - frame_.gate_end, piece->box.y1 + frame_.gate_end, nodes_.add()});
                line = &lines_.back();
                line->where = column_text(column) + " (" + entry.device->name;
            }
            line->low = std::min(line->low, piece->box.y0 - frame_.gate_end);
            line->high = std::max(line->high, piece->box.y1 + frame_.gate_end);
            stretch_to_cut(*line, column, index, list);
            last_place = index;
            last_entry = &entry;
        }
    }
    for (auto& line : lines_) {
        line.where += ")";
        const Coord half = length_of((line.column - 1) / 2) / 2;
        poly_.push_back(Shape{line.net, Box{x(line.column) - half, line.low, x(line.column) + half, line.high},
                              Kind::gate, "gate poly of " + line.where, line.node});
    }
}

// A line beside a cut reaches its poly contact track: gap_low on the NMOS
// side, gap_high on the PMOS side, which leaves Gat.b between the two.
void Builder::stretch_to_cut(Line& line, int column, std::size_t index, const std::vector<Builder::Place>& list) {
    const Place& place = list[index];
    const std::size_t across = place.polarity == Polarity::n ? (place.half == Half::lower ? 1 : 2)
                                                              : (place.half == Half::lower ? 0 : 3);
    if (across >= list.size()) return;
    const std::size_t cut = std::min(index, across);
    if (!cut_between(column, cut)) return;
    const Piece* other = piece_at(list[across], column);
    if (other == nullptr || entries_[other->row][static_cast<std::size_t>(column)].kind != Entry::Kind::device) return;

    const Coord end = place.polarity == Polarity::n ? frame_.track("gap_low") + frame_.poly_pad_half
                                                    : frame_.track("gap_high") - frame_.poly_pad_half;
    const Coord y = global_y(place.half, end);
    line.low = std::min(line.low, y);
    line.high = std::max(line.high, y);
}

const Line* Builder::line_at(int column, Coord low, Coord high) const {
    for (const auto& line : lines_) {
        if (line.column == column && line.low < high && low < line.high) return &line;
    }
    return nullptr;
}

// -----------------------------------------------------------------------------
// Poly joins
// -----------------------------------------------------------------------------
void Builder::add_joins() {
    for (const auto& join : plan_.joins) {
        const std::string name = "poly join from grid " + std::to_string(join.from) + " to " + std::to_string(join.to);
        if (join.from % 2 == 0 || join.to % 2 == 0 || join.from >= join.to || join.from < 1 ||
            join.to > 2 * columns_ - 1) {
            refuse(name + " must run between two gate columns, left to right");
        }
        if (join.half == Half::upper && frame_.halves < 2) refuse(name + " lies in an upper half the template lacks");

        const Coord local_low = join.level == JoinLevel::outer ? frame_.outer_join_low
                                                               : frame_.track("gap") - frame_.gate_length / 2;
        const Box box = local(join.half, x(join.from) - length_of((join.from - 1) / 2) / 2, local_low,
                              x(join.to) + length_of((join.to - 1) / 2) / 2, local_low + frame_.gate_length);

        std::string net;
        for (int column : {join.from, join.to}) {
            Line* line = nullptr;
            for (auto& candidate : lines_) {
                if (candidate.column != column) continue;
                const bool reaches = join.level == JoinLevel::outer
                                         ? covers_row(candidate, join.half, Polarity::n, column)
                                         : candidate.low <= box.y0 && box.y1 <= candidate.high;
                if (reaches) line = &candidate;
            }
            if (line == nullptr) refuse(name + ": grid " + std::to_string(column) + " has no poly that reaches it");
            if (!net.empty() && line->net != net) {
                refuse(name + " joins the gates " + net + " and " + line->net);
            }
            net = line->net;
            if (join.level == JoinLevel::outer) {
                const Coord end = global_y(join.half, frame_.outer_join_low);
                line->low = std::min(line->low, end);
                line->high = std::max(line->high, end);
                for (auto& shape : poly_) {
                    if (shape.node == line->node && shape.kind == Kind::gate) {
                        shape.box.y0 = line->low;
                        shape.box.y1 = line->high;
                    }
                }
            }
        }
        poly_.push_back(Shape{net, box, Kind::join, name, nodes_.add()});
    }
}

// A join is the designer's own poly, so it must keep Gat.b from every
// gate, pad and join of another net, not only stay clear of touching.
void Builder::check_join_spacing() const {
    for (const auto& join : poly_) {
        if (join.kind != Kind::join) continue;
        for (const auto& other : poly_) {
            if (other.net == join.net) continue;
            const double space = geom::distance(join.box, other.box);
            if (space < static_cast<double>(frame_.poly_space)) {
                refuse(join.what + " of net " + join.net + " passes " + other.what + " of net " + other.net +
                       " at " + std::to_string(static_cast<Coord>(space)) + " nm, under Gat.b");
            }
        }
    }
}

bool Builder::covers_row(const Line& line, Half half, Polarity polarity, int column) const {
    const Piece* piece = piece_at(Place{half, polarity}, (column - 1) / 2);
    return piece != nullptr && line.low <= piece->box.y0 && piece->box.y1 <= line.high;
}

// -----------------------------------------------------------------------------
// Poly contacts
// -----------------------------------------------------------------------------
void Builder::add_poly_contacts() {
    for (const auto& path : paths_) {
        for (const auto& point : path.points) {
            if (point.index % 2 == 0 || !frame_.poly_contact_track(point.track)) continue;
            const Coord cx = x(point.index);
            const Coord cy = global_y(path.half, frame_.track(point.track));
            const Box pad = Box::centred(cx, cy, 2 * frame_.poly_pad_half, 2 * frame_.poly_pad_half);
            const Line* line = line_at(point.index, pad.y0, pad.y1);
            if (line == nullptr) continue;

            const std::string name = std::string(path.kind == Kind::pin ? "pin " : "route of ") + path.net;
            if (line->net != path.net) {
                refuse(name + " meets " + column_text((point.index - 1) / 2) + " of net " + line->net + " (" +
                       line->where + ")");
            }
            const Box contact = Box::centred(cx, cy, frame_.contact_size, frame_.contact_size);
            for (const auto& piece : pieces_) {
                if (piece.half != path.half) continue;
                const double space = geom::distance(contact, piece.box);
                if (space < static_cast<double>(frame_.poly_contact_clearance - frame_.contact_size / 2)) {
                    refuse(name + ": the poly contact at " + column_text((point.index - 1) / 2) + ", track " +
                           point.track + " lies " + std::to_string(static_cast<Coord>(space)) + " nm from the " +
                           polarity_name(piece.polarity) + " diffusion of row " + std::to_string(piece.row));
                }
            }
            if (std::any_of(contacts_.begin(), contacts_.end(),
                            [&](const NetShape& shape) { return shape.box == contact; })) {
                continue;
            }

            const int pad_node = nodes_.add();
            poly_.push_back(Shape{path.net, pad, Kind::pad, "poly contact of " + path.net, pad_node});
            nodes_.join(pad_node, line->node);
            const int stub_node = nodes_.add();
            metal_.push_back(Shape{path.net,
                                   Box::centred(cx, cy, frame_.wire_width, 2 * frame_.stub_half),
                                   Kind::poly_stub, "poly contact of " + path.net, stub_node});
            nodes_.join(stub_node, pad_node);
            contacts_.push_back(NetShape{path.net, contact});
        }
    }
}

}  // namespace zurad::layout::detail
