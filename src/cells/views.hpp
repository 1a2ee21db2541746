// =============================================================================
// views.hpp : GDS, LEF and layout report of drawn cells
// =============================================================================
#pragma once

#include <filesystem>
#include <ostream>
#include <vector>

#include "cells/cells.hpp"

namespace zurad::cells {

// Draws every entry from its plan and schematics/NAME.spice, and only then
// writes out/gds, out/lef and out/layout, so a refused plan writes nothing.
void write_views(const std::vector<const Entry*>& entries, const std::filesystem::path& schematics,
                 const std::filesystem::path& out, std::ostream& log);

}  // namespace zurad::cells
