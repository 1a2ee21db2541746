// =============================================================================
// views.hpp : GDS, LEF and layout report of drawn cells
// =============================================================================
#pragma once

#include <filesystem>
#include <fstream>
#include <ostream>
#include <vector>

#include "cells/cells.hpp"
#include "spice/netlist.hpp"

namespace zurad::cells {

// The one LEF of the library, as the kit ships its cells
inline const char* const kLibraryLef = "zurad.lef";

// Opens a file for writing, or throws std::runtime_error naming it
std::ofstream open_text(const std::filesystem::path& path);

// The entry's schematic, schematics/NAME.spice
spice::Subcircuit schematic_of(const Entry& entry, const std::filesystem::path& schematics);

// Draws every entry from its plan and schematics/NAME.spice, and only then
// writes out/gds, out/lef/zurad.lef and out/layout, so a refused plan writes nothing.
void write_views(const std::vector<const Entry*>& entries, const std::filesystem::path& schematics,
                 const std::filesystem::path& out, std::ostream& log);

}  // namespace zurad::cells
