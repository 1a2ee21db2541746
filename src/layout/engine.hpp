// =============================================================================
// engine.hpp : cell plans turned into SG13G2 layout
// =============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "layout/plan.hpp"
#include "layout/template.hpp"
#include "spice/netlist.hpp"

namespace zurad::layout {

using geom::Box;

// Every plan fault is refused with this error before anything is drawn
struct PlanError : std::invalid_argument {
    using std::invalid_argument::invalid_argument;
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
    Site site;
    std::string frame;  // template name
    Coord width = 0;
    Coord height = 0;
    std::vector<NetShape> metal1;    // every Metal1 box with its net
    std::vector<NetShape> contacts;  // every Cont with its net, ties included
    std::vector<PinShape> pins;
    std::vector<Diffusion> diffusion;             // device rows, ties left out
    std::map<std::string, double> gate_area_um2;  // by input port

    explicit Layout(const std::string& name) : cell(name) {}
    Spacing half_spacing() const;
};

// The plan's own template
Layout build(const Plan& plan, const spice::Subcircuit& schematic);

// Another template, for tests of the template numbers
Layout build(const Plan& plan, const Template& frame, const spice::Subcircuit& schematic);

}  // namespace zurad::layout
