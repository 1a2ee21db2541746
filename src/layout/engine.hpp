// =============================================================================
// engine.hpp : symbolic device rows turned into SG13G2 layout
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace zurad::layout {

using geom::Box;
using geom::Coord;

// Symbolic x is a grid index at one pitch: even indices are diffusion slots,
// odd indices are gate columns. Symbolic y is a named track, measured in each
// half from its outer VSS rail, so the upper half of a double-height cell is
// drawn as the mirror of the lower one.
enum class Half { lower, upper };
enum class Polarity { n, p };

// -----------------------------------------------------------------------------
// Template
// -----------------------------------------------------------------------------
struct Template {
    Coord pitch = 370;                // half the gate pitch
    Coord nmos_low = 720, nmos_high = 1440;
    Coord pmos_low = 2060, pmos_high = 3180;
    Coord outer_bridge_low = 220;     // poly bridge between the VSS tie and the NMOS row
    Coord inner_bridge_centre = 1750; // poly bridge between the NMOS and PMOS rows
    std::map<std::string, Coord> tracks;

    static Template double_row();
    Coord row_height() const;
    Coord height() const;
    Coord track(const std::string& name) const;
};

// -----------------------------------------------------------------------------
// Plan
// -----------------------------------------------------------------------------
struct Column {
    std::string lower;  // gate net in the lower half, empty for none
    std::string upper;
};

struct DeviceRow {
    Half half;
    Polarity polarity;
    int first;  // grid index of the first slot (even)
    int last;   // grid index of the last slot (even)
};

struct Contact {
    Half half;
    std::string net;
    int x;
    std::string track;
};

struct Wire {
    Half half;
    std::string net;
    std::vector<std::pair<int, std::string>> points;
};

struct Bridge {
    Half half;
    int from;  // gate columns, as grid indices
    int to;
    bool outer;
};

struct Pin {
    Half half;
    std::string net;
    int x_from, x_to;    // grid indices
    Coord low, high;     // local y
    Coord width;         // metal width at the two grid lines
    bool output;
};

struct Plan {
    std::string name;
    int sites = 0;
    std::vector<Column> columns;
    std::vector<DeviceRow> rows;
    std::vector<Contact> contacts;   // on a slot: diffusion; on a gate column: poly
    std::vector<Wire> wires;
    std::vector<Bridge> bridges;
    std::vector<Pin> pins;
};

// -----------------------------------------------------------------------------
// Result
// -----------------------------------------------------------------------------
struct NetShape {
    std::string net;
    Box box;
};

struct PinShape {
    std::string net;
    Box box;
    bool output;
    bool supply;
};

struct Diffusion {
    Half half;
    Polarity polarity;
    Box box;
};

struct Spacing {
    double halves_nm = 0;             // least space, any device diffusion of one half to the other
    double opposite_polarity_nm = 0;  // least space, n of one half to p of the other
};

struct Layout {
    geom::Cell cell;
    Coord width = 0;
    Coord height = 0;
    std::vector<NetShape> metal1;   // every Metal1 box with its net
    std::vector<PinShape> pins;
    std::vector<Diffusion> diffusion;
    std::map<std::string, double> gate_area_um2;  // by input net

    explicit Layout(const std::string& name) : cell(name) {}
    Spacing half_spacing() const;
};

Layout build(const Plan& plan, const Template& frame);

}  // namespace zurad::layout
