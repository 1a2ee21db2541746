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

// Kit cells of the reference Liberty, in its order
const std::vector<std::string>& kit_cells();

// A kit cell for the reference Liberty: ports from its extracted netlist,
// function from the kit's Liberty, area from the kit's LEF. Throws
// std::invalid_argument for a cell that kit_cells() does not list.
CellSpec kit_cell(const std::string& name, const std::filesystem::path& netlist);

struct Plan {
    std::vector<CellSpec> cells;
    std::vector<spice::Corner> corners;
    std::filesystem::path extracted;  // CELL.spice from signoff extract
    std::filesystem::path runs;       // one folder a deck
    int workers = 1;
    Stepping stepping = Stepping::adaptive;
};

// Runs every deck of every cell at every corner in one pool, and returns the
// data by corner, cells in the plan's order
std::vector<std::vector<CellData>> characterise(const Plan& plan, std::ostream& log);

}  // namespace zurad::characteriser
