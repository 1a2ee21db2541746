// =============================================================================
// characterise.hpp : zurad char, cells to Liberty and Verilog
// =============================================================================
#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "char/cell.hpp"
#include "char/decks.hpp"
#include "spice/corner.hpp"

namespace zurad::characteriser {

// A library cell: ports from schematics/NAME.spice, functions from the
// cell registry, area from its drawn layout
CellSpec library_cell(const std::string& name, const std::filesystem::path& schematics);

// A kit cell characterised as a second source: ports from its extracted
// netlist, area from the kit's LEF. Only sg13g2_nand2_1 is known.
CellSpec kit_cell(const std::string& name, const std::filesystem::path& netlist);

struct Plan {
    std::vector<CellSpec> cells;
    std::vector<spice::Corner> corners;
    std::filesystem::path extracted;  // CELL.spice from signoff extract
    std::filesystem::path runs;       // one folder a deck
    int workers = 1;
};

// Runs every deck of every cell at every corner in one pool, central cells
// first, and returns the data by corner, cells in the plan's order
std::vector<std::vector<CellData>> characterise(const Plan& plan, std::ostream& log);

}  // namespace zurad::characteriser
