// =============================================================================
// engine.cpp : cell plans turned into SG13G2 layout
// =============================================================================
#include "layout/engine.hpp"

#include <algorithm>
#include <sstream>

#include "tech/sg13g2.hpp"

namespace zurad::layout {

namespace layer = tech::layer;

namespace {

const std::string kGround = "VSS";
const std::string kPower = "VDD";

// -----------------------------------------------------------------------------
// Plan as resolved against the schematic
// -----------------------------------------------------------------------------
struct Entry {
    enum class Kind { none, empty, device } kind = Kind::none;
    const spice::Device* device = nullptr;
    bool flipped = false;

    const std::string& left_net() const { return flipped ? device->source : device->drain; }
    const std::string& right_net() const { return flipped ? device->drain : device->source; }
};

// one Activ strip
struct Piece {
    std::size_t row = 0;
    Half half = Half::lower;
    Polarity polarity = Polarity::n;
    int first_column = 0;  // inclusive
    int last_column = 0;
    Coord widest = 0;      // finger; devices of other widths leave a notch
    Box box;               // bounding
};

// diffusion slots joined by empty columns
struct Region {
    std::size_t piece = 0;
    int first_slot = 0;  // grid indices
    int last_slot = 0;
    std::string net;
    std::string where;
    bool contacted = false;
    Coord width = 0;  // its devices' widest finger, or a contact's least row
    int node = -1;
    int centre() const { return (first_slot + last_slot) / 2; }
};

// unbroken poly line of one column
struct Line {
    int column = 0;  // grid index
    std::string net;
    std::string where;
    Coord low = 0;   // global y
    Coord high = 0;
    int node = -1;
};

enum class Kind { stub, route, pin, rail, poly_stub, gate, join, pad };

struct Shape {
    std::string net;
    Box box;
    Kind kind;
    std::string what;
    int node = -1;
};

class Nodes {
public:
    int add() {
        parent_.push_back(static_cast<int>(parent_.size()));
        return parent_.back();
    }
    int find(int node) {
        while (parent_[static_cast<std::size_t>(node)] != node) {
            auto& up = parent_[static_cast<std::size_t>(node)];
            up = parent_[static_cast<std::size_t>(up)];
            node = up;
        }
        return node;
    }
    void join(int first, int second) { parent_[static_cast<std::size_t>(find(first))] = find(second); }

private:
    std::vector<int> parent_;
};

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> result;
    for (std::string word; in >> word;) result.push_back(word);
    return result;
}

std::string polarity_name(Polarity polarity) { return polarity == Polarity::n ? "NMOS" : "PMOS"; }

// -----------------------------------------------------------------------------
// Builder
// -----------------------------------------------------------------------------
class Builder {
public:
    Builder(const Plan& plan, const Template& frame, const spice::Subcircuit& schematic)
        : plan_(plan), frame_(frame), schematic_(schematic), result_(plan.name) {}

    Layout run() {
        read_rows();
        find_regions();
        space_columns();
        place();
        find_lines();
        add_joins();
        add_routes();
        add_poly_contacts();
        check_join_spacing();
        add_contacts();
        add_rails();
        check_shorts(metal_, "Metal1");
        check_shorts(poly_, "GatPoly");
        check_nets();
        draw();
        return std::move(result_);
    }

private:
    [[noreturn]] void refuse(const std::string& message) const { throw PlanError(plan_.name + ": " + message); }

    std::string column_text(int column) const { return "column " + std::to_string(column); }

    // ---- rows ----------------------------------------------------------------
    void read_rows() {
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

    void read_pieces(std::size_t number) {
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
    void read_length(const spice::Device& device, int column) {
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

    Coord length_of(int column) const {
        const Coord length = lengths_[static_cast<std::size_t>(column)];
        return length != 0 ? length : frame_.gate_length;
    }

    // a row kept at its outer edge: NMOS at the bottom, PMOS at the top
    Band band_of(const Piece& piece, Coord width) const {
        return piece.polarity == Polarity::n ? Band{frame_.nmos.low, frame_.nmos.low + width}
                                             : Band{frame_.pmos.high - width, frame_.pmos.high};
    }

    Band band_of(const Piece& piece) const { return band_of(piece, piece.widest); }

    static Coord finger_of(const Entry& entry) { return entry.device->width_nm / entry.device->fingers; }

    // ---- column steps --------------------------------------------------------
    // Metal1 that may stand on a grid index, in global y
    struct Reach {
        int index;
        Coord low;
        Coord high;
        Coord half;  // half its width along x
        std::string net;
    };

    // Each step between neighbouring grid indices is the least step of its
    // gate, widened wherever Metal1 of two nets on the two indices would come
    // closer than M1.b. Contact stubs are foreseen on the tracks that
    // add_contacts() will use: inside the diffusion and crossed by no other
    // net's path. A poly pad needs no step of its own, because Cnt.e already
    // keeps it from every diffusion contact by more than Cnt.f.
    void space_columns() {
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
    void keep_notches_from_gates() {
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

    Coord clearance(const Reach& one, const Reach& other) const {
        const Coord apart = std::max(one.low, other.low) - std::min(one.high, other.high);
        if (one.net != other.net && apart < frame_.metal_space) return one.half + frame_.metal_space + other.half;
        return 0;
    }

    void reach_contacts(std::vector<Reach>& reaches) const {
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
    std::vector<std::pair<Pin, Coord>> plan_paths() const {
        std::vector<std::pair<Pin, Coord>> paths;
        for (const auto& route : plan_.routes) paths.emplace_back(Pin{route.half, route.net, route.points}, frame_.wire_width);
        for (const auto& pin : plan_.pins) paths.emplace_back(pin, frame_.pin_width);
        return paths;
    }

    // whether a path of another net covers a grid index between two heights
    bool crossed(int index, Coord low, Coord high, const std::string& net) const {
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
    void reach_paths(std::vector<Reach>& reaches) const {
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

    // ---- coordinates ---------------------------------------------------------
    void place() {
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
    Coord x(int index) const {
        const auto at = static_cast<std::size_t>(std::clamp(index, 0, static_cast<int>(offsets_.size()) - 1));
        return origin_ + offsets_[at];
    }

    Coord global_y(Half half, Coord y) const { return half == Half::lower ? y : result_.height - y; }

    Box local(Half half, Coord x0, Coord y0, Coord x1, Coord y1) const {
        return Box::from_corners(x0, global_y(half, y0), x1, global_y(half, y1));
    }

    std::string device_at(std::size_t row, int column) const {
        const Entry& entry = entries_[row][static_cast<std::size_t>(column)];
        return entry.device != nullptr ? entry.device->name : "no device";
    }

    // ---- slots ---------------------------------------------------------------
    void find_regions() {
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

    void add_region(std::size_t piece_index, int first_slot, int last_slot) {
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

    bool is_gate(const std::string& net) const {
        return std::any_of(schematic_.devices.begin(), schematic_.devices.end(),
                           [&](const spice::Device& device) { return device.gate == net; });
    }

    // An output may also drive gates (a keeper), so it is told by its diffusion.
    bool is_diffusion(const std::string& net) const {
        return std::any_of(schematic_.devices.begin(), schematic_.devices.end(),
                           [&](const spice::Device& device) { return device.drain == net || device.source == net; });
    }

    // ---- poly lines ----------------------------------------------------------
    // Places along a column, bottom to top: lower NMOS, lower PMOS, upper PMOS,
    // upper NMOS. A cut between places k and k + 1 has the number k.
    struct Place {
        Half half;
        Polarity polarity;
    };

    std::vector<Place> places() const {
        std::vector<Place> list = {{Half::lower, Polarity::n}, {Half::lower, Polarity::p}};
        if (frame_.halves == 2) {
            list.push_back({Half::upper, Polarity::p});
            list.push_back({Half::upper, Polarity::n});
        }
        return list;
    }

    // the piece at a place and column, if any
    const Piece* piece_at(const Place& place, int column) const {
        for (const auto& piece : pieces_) {
            if (piece.half == place.half && piece.polarity == place.polarity && piece.first_column <= column &&
                column <= piece.last_column) {
                return &piece;
            }
        }
        return nullptr;
    }

    bool cut_between(int column, std::size_t below) const {
        const CutPlace place = below == 0 ? CutPlace::lower : below == 1 ? CutPlace::middle : CutPlace::upper;
        return std::any_of(plan_.cuts.begin(), plan_.cuts.end(),
                           [&](const Cut& cut) { return cut.column == gate(column) && cut.place == place; });
    }

    void find_lines() {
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
    void stretch_to_cut(Line& line, int column, std::size_t index, const std::vector<Place>& list) {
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

    const Line* line_at(int column, Coord low, Coord high) const {
        for (const auto& line : lines_) {
            if (line.column == column && line.low < high && low < line.high) return &line;
        }
        return nullptr;
    }

    // ---- poly joins ----------------------------------------------------------
    void add_joins() {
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
    void check_join_spacing() const {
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

    bool covers_row(const Line& line, Half half, Polarity polarity, int column) const {
        const Piece* piece = piece_at(Place{half, polarity}, (column - 1) / 2);
        return piece != nullptr && line.low <= piece->box.y0 && piece->box.y1 <= line.high;
    }

    // ---- Metal1 routes and pins ------------------------------------------------
    void add_routes() {
        for (const auto& route : plan_.routes) add_path(route.half, route.net, route.points, frame_.wire_width, Kind::route);
        for (const auto& pin : plan_.pins) {
            if (!schematic_.is_port(pin.net) || pin.net == kPower || pin.net == kGround) {
                refuse("pin " + pin.net + " names no signal port of " + schematic_.source);
            }
            add_path(pin.half, pin.net, pin.points, frame_.pin_width, Kind::pin);
        }
    }

    void add_path(Half half, const std::string& net, const std::vector<Point>& points, Coord width, Kind kind) {
        const std::string name = std::string(kind == Kind::pin ? "pin " : "route of ") + net;
        if (!net_exists(net)) refuse(name + ": " + schematic_.source + " has no net " + net);
        if (half == Half::upper && frame_.halves < 2) refuse(name + " lies in an upper half the template lacks");
        if (points.size() < 2) refuse(name + " needs two points or more");
        if (kind == Kind::pin && points.size() != 2) refuse(name + " must be one straight piece, two points");
        for (std::size_t index = 0; index < points.size(); ++index) {
            const Point& point = points[index];
            if (point.index < 0 || point.index > 2 * columns_) {
                refuse(name + ": grid " + std::to_string(point.index) + " lies outside the plan's 0 to " +
                       std::to_string(2 * columns_));
            }
            if (!frame_.has_track(point.track)) refuse(name + ": template " + frame_.name + " has no track " + point.track);
            if (index == 0) continue;
            const Point& before = points[index - 1];
            if (before.index != point.index && before.track != point.track) {
                refuse(name + ": the segment from grid " + std::to_string(before.index) + " to " +
                       std::to_string(point.index) + " is diagonal");
            }
            const Coord ax = x(before.index);
            const Coord bx = x(point.index);
            const Coord ay = frame_.track(before.track);
            const Coord by = frame_.track(point.track);
            if (ax == bx && ay == by) refuse(name + " has a segment of no length at grid " + std::to_string(point.index));

            // A pin is as wide as a Via1 needs across its length and ends like
            // a wire, so that it keeps the wire spacing at its ends.
            const Coord across = width / 2;
            const Coord along = kind == Kind::pin ? frame_.wire_width / 2 : width / 2;
            const Coord half_x = ay == by ? along : across;
            const Coord half_y = ay == by ? across : along;
            const Box box = local(half, std::min(ax, bx) - half_x, std::min(ay, by) - half_y,
                                  std::max(ax, bx) + half_x, std::max(ay, by) + half_y);
            if (box.x0 < 0 || box.x1 > result_.width) {
                refuse(name + " reaches past the cell side at grid " + std::to_string(point.index));
            }
            metal_.push_back(Shape{net, box, kind,
                                   name + " from grid " + std::to_string(before.index) + " " + before.track + " to " +
                                       std::to_string(point.index) + " " + point.track,
                                   nodes_.add()});
        }
        paths_.push_back(Path{half, net, points, kind});
    }

    bool net_exists(const std::string& net) const {
        if (schematic_.is_port(net)) return true;
        return std::any_of(schematic_.devices.begin(), schematic_.devices.end(), [&](const spice::Device& device) {
            return device.drain == net || device.gate == net || device.source == net;
        });
    }

    // ---- poly contacts -------------------------------------------------------
    void add_poly_contacts() {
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

    // ---- diffusion contacts ----------------------------------------------------
    // Every slot whose net reaches beyond it gets a contact on each track of its
    // row that lies inside the diffusion and that no other net's metal crosses.
    void add_contacts() {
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

    // ---- rails ---------------------------------------------------------------
    void add_rails() {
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

    // ---- checks --------------------------------------------------------------
    void check_shorts(const std::vector<Shape>& shapes, const std::string& layer_name) const {
        for (std::size_t first = 0; first < shapes.size(); ++first) {
            for (std::size_t second = first + 1; second < shapes.size(); ++second) {
                const Shape& one = shapes[first];
                const Shape& other = shapes[second];
                if (one.net != other.net && one.box.touches(other.box)) {
                    refuse(layer_name + " of " + one.net + " (" + one.what + ") meets " + layer_name + " of " +
                           other.net + " (" + other.what + ")");
                }
            }
        }
    }

    void join_touching(std::vector<Shape>& shapes) {
        for (std::size_t first = 0; first < shapes.size(); ++first) {
            for (std::size_t second = first + 1; second < shapes.size(); ++second) {
                if (shapes[first].net == shapes[second].net && shapes[first].box.touches(shapes[second].box)) {
                    nodes_.join(shapes[first].node, shapes[second].node);
                }
            }
        }
    }

    // Every net must be one piece: its contacted slots, gates, pins and routes.
    void check_nets() {
        join_touching(metal_);
        join_touching(poly_);

        std::map<std::string, std::vector<std::pair<int, std::string>>> members;
        for (const auto& region : regions_) {
            if (region.contacted) members[region.net].emplace_back(region.node, region.where);
        }
        for (const auto& line : lines_) members[line.net].emplace_back(line.node, "gate poly of " + line.where);
        for (const auto& shape : metal_) {
            if (shape.kind == Kind::route || shape.kind == Kind::pin || shape.kind == Kind::rail) {
                members[shape.net].emplace_back(shape.node, shape.what);
            }
        }

        for (const auto& [net, list] : members) {
            std::map<int, std::string> pieces;
            for (const auto& [node, what] : list) pieces.emplace(nodes_.find(node), what);
            if (pieces.size() > 1) {
                std::string message = "net " + net + " lies in " + std::to_string(pieces.size()) +
                                      " pieces with no route between them:";
                for (const auto& [root, what] : pieces) message += " [" + what + "]";
                refuse(message);
            }
        }

        for (const auto& port : schematic_.ports) {
            if (port == kPower || port == kGround || pieces_.empty()) continue;
            const bool pinned = std::any_of(plan_.pins.begin(), plan_.pins.end(),
                                            [&](const Pin& pin) { return pin.net == port; });
            if (!pinned) refuse("port " + port + " has no pin");
        }
    }

    // ---- drawing -------------------------------------------------------------
    void draw() {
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
    std::vector<std::pair<std::size_t, Box>> activ_boxes() const {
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

    void add_pin(const std::string& net, const Box& box, bool output, bool supply) {
        result_.cell.add_box(layer::Metal1Pin, box);
        result_.cell.add_label(layer::Metal1Text, net, {(box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2});
        result_.pins.push_back({net, box, output, supply});
    }

    // ---- ties, wells and implants ----------------------------------------------
    void draw_frame() {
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
    std::vector<std::pair<Coord, Coord>> tie_pieces() const {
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

    void tie(const std::string& net, Coord y, const std::vector<std::pair<Coord, Coord>>& pieces) {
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

    struct Path {
        Half half;
        std::string net;
        std::vector<Point> points;
        Kind kind;
    };

    const Plan& plan_;
    const Template& frame_;
    const spice::Subcircuit& schematic_;
    Layout result_;

    int columns_ = 0;
    std::vector<Coord> lengths_;  // gate length by column, 0 where no device
    std::vector<const spice::Device*> length_owner_;
    std::vector<Coord> steps_;    // between grid indices k and k + 1
    std::vector<Coord> offsets_;  // of each grid index from index 0
    Coord origin_ = 0;
    std::vector<std::vector<Entry>> entries_;  // by row, then column
    std::vector<Piece> pieces_;
    std::vector<Region> regions_;
    std::vector<Line> lines_;
    std::vector<Path> paths_;
    std::vector<Shape> metal_;
    std::vector<Shape> poly_;
    std::vector<NetShape> contacts_;
    Nodes nodes_;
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

Layout build(const Plan& plan, const Template& frame, const spice::Subcircuit& schematic) {
    return Builder(plan, frame, schematic).run();
}

Layout build(const Plan& plan, const spice::Subcircuit& schematic) {
    return build(plan, template_named(plan.frame), schematic);
}

}  // namespace zurad::layout
