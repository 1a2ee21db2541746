// =============================================================================
// lef_writer.hpp : LEF SITE and MACRO views from the drawn geometry
// =============================================================================
#pragma once

#include <ostream>
#include <string>

#include "layout/engine.hpp"

namespace zurad::lef {

struct Site {
    std::string name;
    geom::Coord width;
    geom::Coord height;
    std::string symmetry;
};

const Site& double_site();

void write_site(std::ostream& out, const Site& site);
void write_macro(std::ostream& out, const layout::Layout& layout, const Site& site);

// nanometres as LEF microns, exactly
std::string microns(geom::Coord value);

}  // namespace zurad::lef
