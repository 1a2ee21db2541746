// =============================================================================
// lef_writer.hpp : LEF SITE and MACRO views from the drawn geometry
// =============================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "layout/engine.hpp"

namespace zurad::lef {

void write_site(std::ostream& out, const layout::Site& site);

// on the site of the layout's own template
void write_macro(std::ostream& out, const layout::Layout& layout);

// the shipped library: the own sites ahead of every macro, so that a reader
// meets a site before the first macro on it
void write_library(std::ostream& out, const std::vector<const layout::Layout*>& layouts);

// nanometres as LEF microns, exactly
std::string microns(geom::Coord value);

}  // namespace zurad::lef
