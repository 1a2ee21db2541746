// =============================================================================
// rows.cpp : device rows, diffusion pieces and gate lengths
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>
#include <sstream>

#include "tech/sg13g2.hpp"

namespace zurad::layout::detail {

namespace {

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> result;
    for (std::string word; in >> word;) result.push_back(word);
    return result;
}

}  // namespace

std::string polarity_name(Polarity polarity) { return polarity == Polarity::n ? "NMOS" : "PMOS"; }

void Builder::read_rows() {
    if (plan_.sites <= 0) refuse("no sites");
    for (const char* supply : {"VDD", "VSS"}) {
        if (!schematic_.is_port(supply)) refuse(schematic_.source + " has no port " + supply);
    }
    if (plan_.rows.empty()) {
        if (!plan_.routes.empty() || !plan_.pins.empty() || !plan_.joins.empty() || !plan_.cuts.empty()) {
            refuse("a plan with no device rows is a fill cell and takes no routes, pins or poly");
        }
        if (!schematic_.devices.empty()) refuse("no device rows, but " + schematic_.source + " holds devices");
        return;
    }

    std::map<const spice::Device*, int> columns_taken;
    for (std::size_t number = 0; number < plan_.rows.size(); ++number) {
        const Row& row = plan_.rows[number];
        const std::string name = "row " + std::to_string(number);
        if (row.half == Half::upper && frame_.halves < 2) refuse(name + ": template " + frame_.name + " has no upper half");

        const auto tokens = words(row.columns);
        if (tokens.empty()) refuse(name + " is empty");
        if (number == 0) {
            columns_ = static_cast<int>(tokens.size());
            lengths_.assign(static_cast<std::size_t>(columns_), 0);
            length_owner_.assign(static_cast<std::size_t>(columns_), nullptr);
        }
        if (static_cast<int>(tokens.size()) != columns_) {
            refuse(name + " has " + std::to_string(tokens.size()) + " columns, row 0 has " + std::to_string(columns_));
        }

        std::vector<Entry> entries;
        for (int column = 0; column < columns_; ++column) {
            const std::string& token = tokens[static_cast<std::size_t>(column)];
            Entry entry;
            if (token == ".") {
                entry.kind = Entry::Kind::none;
            } else if (token == "-") {
                entry.kind = Entry::Kind::empty;
            } else {
                entry.kind = Entry::Kind::device;
                entry.flipped = token[0] == '~';
                const std::string device_name = entry.flipped ? token.substr(1) : token;
                entry.device = schematic_.find(device_name);
                if (entry.device == nullptr) {
                    refuse(name + ", " + column_text(column) + " names " + device_name + ", which " +
                           schematic_.source + " does not hold");
                }
                const bool nmos = entry.device->channel == spice::Channel::n;
                if (nmos != (row.polarity == Polarity::n)) {
                    refuse(name + ", " + column_text(column) + ": " + device_name + " is " +
                           (nmos ? "an NMOS" : "a PMOS") + " device in the " + polarity_name(row.polarity) + " row");
                }
                read_length(*entry.device, column);
                ++columns_taken[entry.device];
            }
            entries.push_back(entry);
        }
        entries_.push_back(entries);
        read_pieces(number);
    }

    for (const auto& device : schematic_.devices) {
        const int taken = columns_taken.count(&device) ? columns_taken.at(&device) : 0;
        if (taken != device.fingers) {
            refuse(device.name + " has ng=" + std::to_string(device.fingers) + " in " + schematic_.source +
                   ", the plan gives it " + std::to_string(taken) + (taken == 1 ? " column" : " columns"));
        }
    }

    for (std::size_t first = 0; first < pieces_.size(); ++first) {
        for (std::size_t second = first + 1; second < pieces_.size(); ++second) {
            const Piece& left = pieces_[first];
            const Piece& right = pieces_[second];
            if (left.half == right.half && left.polarity == right.polarity && left.row != right.row &&
                left.first_column <= right.last_column + 1 && right.first_column <= left.last_column + 1) {
                refuse("rows " + std::to_string(left.row) + " and " + std::to_string(right.row) +
                       " share a slot near " + column_text(std::max(left.first_column, right.first_column)));
            }
        }
    }
}

void Builder::read_pieces(std::size_t number) {
    const Row& row = plan_.rows[number];
    const auto& entries = entries_[number];
    int column = 0;
    while (column < columns_) {
        if (entries[static_cast<std::size_t>(column)].kind == Entry::Kind::none) {
            ++column;
            continue;
        }
        Piece piece{number, row.half, row.polarity, column, column, 0, {}};
        while (piece.last_column + 1 < columns_ &&
               entries[static_cast<std::size_t>(piece.last_column + 1)].kind != Entry::Kind::none) {
            ++piece.last_column;
        }
        for (int end : {piece.first_column, piece.last_column}) {
            if (entries[static_cast<std::size_t>(end)].kind != Entry::Kind::device) {
                refuse("row " + std::to_string(number) + ", " + column_text(end) +
                       ": a diffusion piece must begin and end with a device");
            }
        }

        const Band band = row.polarity == Polarity::n ? frame_.nmos : frame_.pmos;
        for (int inside = piece.first_column; inside <= piece.last_column; ++inside) {
            const Entry& entry = entries[static_cast<std::size_t>(inside)];
            if (entry.kind != Entry::Kind::device) continue;
            const spice::Device& device = *entry.device;
            const Coord share = device.width_nm / device.fingers;
            if (device.width_nm % device.fingers != 0 || floor_to_grid(share) != share) {
                refuse(device.name + " (" + column_text(inside) + "): w/ng = " + std::to_string(device.width_nm) +
                       "/" + std::to_string(device.fingers) + " nm is off the 5 nm grid");
            }
            const Coord finger = device.width_nm / device.fingers;
            if (finger > band.width() || finger < frame_.least_row_width) {
                refuse(device.name + " (" + column_text(inside) + ") is " + std::to_string(finger) +
                       " nm wide a finger, the template's " + polarity_name(row.polarity) + " row holds " +
                       std::to_string(frame_.least_row_width) + " to " + std::to_string(band.width()) + " nm");
            }
            piece.widest = std::max(piece.widest, finger);
        }
        pieces_.push_back(piece);
        column = piece.last_column + 1;
    }
}

// Every device of a column shares its poly, so they must share a length.
void Builder::read_length(const spice::Device& device, int column) {
    const Coord length = device.length_nm;
    const Coord grid = 2 * tech::rule::grid;
    if (length < frame_.gate_length || length % grid != 0) {
        refuse(device.name + " (" + column_text(column) + ") has l = " + std::to_string(length) +
               " nm; the template draws gates of " + std::to_string(frame_.gate_length) +
               " nm or longer, in steps of " + std::to_string(grid) + " nm");
    }
    auto& known = lengths_[static_cast<std::size_t>(column)];
    const spice::Device*& owner = length_owner_[static_cast<std::size_t>(column)];
    if (known != 0 && known != length) {
        refuse(owner->name + " and " + device.name + " share " + column_text(column) + " but have l = " +
               std::to_string(known) + " and " + std::to_string(length) + " nm");
    }
    known = length;
    owner = &device;
}

Coord Builder::length_of(int column) const {
    const Coord length = lengths_[static_cast<std::size_t>(column)];
    return length != 0 ? length : frame_.gate_length;
}

// a row kept at its outer edge: NMOS at the bottom, PMOS at the top
Band Builder::band_of(const Piece& piece, Coord width) const {
    return piece.polarity == Polarity::n ? Band{frame_.nmos.low, frame_.nmos.low + width}
                                         : Band{frame_.pmos.high - width, frame_.pmos.high};
}

Band Builder::band_of(const Piece& piece) const { return band_of(piece, piece.widest); }

Coord Builder::finger_of(const Entry& entry) { return entry.device->width_nm / entry.device->fingers; }

}  // namespace zurad::layout::detail
