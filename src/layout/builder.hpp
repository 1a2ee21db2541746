// =============================================================================
// builder.hpp : resolved plan and the layout builder, internal
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "layout/engine.hpp"

namespace zurad::layout::detail {

inline const std::string kGround = "VSS";
inline const std::string kPower = "VDD";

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

std::string polarity_name(Polarity polarity);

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
    // Metal1 that may stand on a grid index, in global y
    struct Reach {
        int index;
        Coord low;
        Coord high;
        Coord half;  // half its width along x
        std::string net;
    };

    // Places along a column, bottom to top: lower NMOS, lower PMOS, upper PMOS,
    // upper NMOS. A cut between places k and k + 1 has the number k.
    struct Place {
        Half half;
        Polarity polarity;
    };

    struct Path {
        Half half;
        std::string net;
        std::vector<Point> points;
        Kind kind;
    };

    [[noreturn]] void refuse(const std::string& message) const { throw PlanError(plan_.name + ": " + message); }

    std::string column_text(int column) const { return "column " + std::to_string(column); }

    // rows
    void read_rows();
    void read_pieces(std::size_t number);
    void read_length(const spice::Device& device, int column);
    Coord length_of(int column) const;
    Band band_of(const Piece& piece, Coord width) const;
    Band band_of(const Piece& piece) const;
    static Coord finger_of(const Entry& entry);

    // column steps
    void space_columns();
    void keep_notches_from_gates();
    Coord clearance(const Reach& one, const Reach& other) const;
    void reach_contacts(std::vector<Reach>& reaches) const;
    std::vector<std::pair<Pin, Coord>> plan_paths() const;
    bool crossed(int index, Coord low, Coord high, const std::string& net) const;
    void reach_paths(std::vector<Reach>& reaches) const;

    // coordinates
    void place();
    Coord x(int index) const;
    Coord global_y(Half half, Coord y) const;
    Box local(Half half, Coord x0, Coord y0, Coord x1, Coord y1) const;
    std::string device_at(std::size_t row, int column) const;

    // slots
    void find_regions();
    void add_region(std::size_t piece_index, int first_slot, int last_slot);
    bool is_gate(const std::string& net) const;
    bool is_diffusion(const std::string& net) const;

    // poly lines
    std::vector<Place> places() const;
    const Piece* piece_at(const Place& place, int column) const;
    bool cut_between(int column, std::size_t below) const;
    void find_lines();
    void stretch_to_cut(Line& line, int column, std::size_t index, const std::vector<Place>& list);
    const Line* line_at(int column, Coord low, Coord high) const;

    // poly joins
    void add_joins();
    void check_join_spacing() const;
    bool covers_row(const Line& line, Half half, Polarity polarity, int column) const;

    // Metal1 routes and pins
    void add_routes();
    void add_path(Half half, const std::string& net, const std::vector<Point>& points, Coord width, Kind kind);
    bool net_exists(const std::string& net) const;

    // poly contacts
    void add_poly_contacts();

    // diffusion contacts
    void add_contacts();

    // rails
    void add_rails();

    // checks
    void check_shorts(const std::vector<Shape>& shapes, const std::string& layer_name) const;
    void join_touching(std::vector<Shape>& shapes);
    void check_nets();

    // drawing
    void draw();
    std::vector<std::pair<std::size_t, Box>> activ_boxes() const;
    void add_pin(const std::string& net, const Box& box, bool output, bool supply);

    // ties, wells and implants
    void draw_frame();
    std::vector<std::pair<Coord, Coord>> tie_pieces() const;
    void tie(const std::string& net, Coord y, const std::vector<std::pair<Coord, Coord>>& pieces);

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

}  // namespace zurad::layout::detail
