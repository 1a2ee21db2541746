// =============================================================================
// views.cpp : GDS, LEF and layout report of drawn cells
// =============================================================================
#include "cells/views.hpp"

#include <fstream>
#include <stdexcept>

#include "gds/gds_writer.hpp"
#include "layout/report.hpp"
#include "lef/lef_writer.hpp"
#include "spice/netlist.hpp"

namespace zurad::cells {

namespace fs = std::filesystem;

std::ofstream open_text(const fs::path& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    return out;
}

spice::Subcircuit schematic_of(const Entry& entry, const fs::path& schematics) {
    return spice::read_subcircuit((schematics / (entry.name + ".spice")).string(), entry.name);
}

void write_views(const std::vector<const Entry*>& entries, const fs::path& schematics, const fs::path& out,
                 std::ostream& log) {
    std::vector<layout::Layout> drawn;
    for (const Entry* entry : entries) {
        drawn.push_back(layout::build(entry->plan(), schematic_of(*entry, schematics)));
    }

    for (const char* folder : {"gds", "lef", "layout"}) fs::create_directories(out / folder);
    std::vector<const layout::Layout*> library;
    for (const auto& cell : drawn) library.push_back(&cell);
    auto lef = open_text(out / "lef" / kLibraryLef);
    lef::write_library(lef, library);

    for (std::size_t index = 0; index < drawn.size(); ++index) {
        const auto& cell = drawn[index];
        const std::string& name = cell.cell.name();
        gds::write_file((out / "gds" / (name + ".gds")).string(), name, {&cell.cell});
        auto report = open_text(out / "layout" / (name + ".json"));
        layout::write_report(report, cell, entries[index]->d2ra);
        log << name << ": " << cell.width / 1000.0 << " x " << cell.height / 1000.0 << " um on " << cell.site.name
            << "\n";
    }
}

}  // namespace zurad::cells
