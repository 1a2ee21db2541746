// =============================================================================
// template.hpp : cell templates, one for each row height
// =============================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "geom/geom.hpp"

namespace zurad::layout {

using geom::Coord;

enum class Polarity { n, p };

struct Site {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    std::string symmetry;
    bool own = false;  // written as a LEF SITE by zurad; the kit's CoreSite is not
};

// Local y of a half, from its VSS rail
struct Band {
    Coord low = 0;
    Coord high = 0;
    Coord width() const { return high - low; }
};

// -----------------------------------------------------------------------------
// Template
// -----------------------------------------------------------------------------
// Every number below comes from derive() in template.cpp. Local y is measured
// in each half from its VSS rail; the upper half of a double row is drawn as
// the mirror of the lower one.
struct Template {
    std::string name;
    Site site;
    int halves = 1;
    Coord row_height = 0;

    Coord gate_length = 0;      // least, and the length of every join
    Coord contact_to_gate = 0;  // contact centre to gate edge
    Coord metal_space = 0;      // Metal1 to Metal1
    Coord poly_to_activ = 0;    // field GatPoly to Activ
    Coord contact_size = 0;
    Coord activ_end = 0;        // slot centre to the end of its Activ
    Coord side_margin = 0;      // least Activ distance from the cell side
    Coord wire_width = 0;       // Metal1 route
    Coord pin_width = 0;        // Metal1 pin, holds a Via1
    Coord stub_half = 0;        // contact metal, half its length along the stub
    Coord poly_pad_half = 0;    // GatPoly around a poly contact

    // Widest rows; a narrower NMOS row keeps nmos.low and a narrower PMOS row
    // keeps pmos.high, so narrow rows widen the gap between them.
    Band nmos;
    Band pmos;
    Coord outer_join_low = 0;   // poly join between the VSS tie and the NMOS row
    Coord gate_end = 0;         // GatPoly past Activ
    Coord poly_space = 0;       // least GatPoly space, kept by every poly join
    Coord poly_contact_clearance = 0;  // poly contact centre to Activ
    Coord least_row_width = 0;

    // Rails and ties as the kit's cells draw them
    Coord rail_half = 0;
    Coord tie_half = 0;
    Coord tie_contact_pitch = 0;
    Coord tie_contact_offset = 0;
    double tie_least_area_nm2 = 0;

    // NWell and pSD of a half
    Coord nwell_low = 0;
    Coord nwell_over_tie = 0;   // NWell past the VDD row edge of a single row
    Coord nwell_side = 0;
    Band psd;                   // pSD over the PMOS row
    Coord tie_psd_half = 0;
    Coord psd_side = 0;         // pSD past the cell sides

    std::vector<std::pair<std::string, Coord>> tracks;  // bottom to top

    Coord height() const { return halves * row_height; }
    Coord least_step(Coord length) const;  // slot centre to the centre of a gate this long
    Coord track(const std::string& name) const;
    bool has_track(const std::string& name) const;
    bool poly_contact_track(const std::string& name) const;
    std::vector<std::string> contact_tracks(Polarity polarity) const;
};

enum class TemplateName { single_row, double_row };

// onto the 5 nm manufacturing grid, for negative values too
Coord floor_to_grid(Coord value);
Coord ceil_to_grid(Coord value);

const Template& single_row();
const Template& double_row();
const Template& template_named(TemplateName name);

}  // namespace zurad::layout
