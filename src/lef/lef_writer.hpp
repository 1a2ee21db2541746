// =============================================================================
// lef_writer.hpp : LEF SITE and MACRO views from the drawn geometry
// =============================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "layout/engine.hpp"

namespace zurad::lef {

// Each macro on the site of its layout's own template. The own sites come
// ahead of every macro, so that a reader meets a site before its first macro.
void write_library(std::ostream& out, const std::vector<const layout::Layout*>& layouts);

// nanometres as LEF microns, exactly
std::string microns(geom::Coord value);

}  // namespace zurad::lef
