// =============================================================================
// test_cases.cpp : the single-row inverter and the cut poly column
// =============================================================================
#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder"
#endif

#include "check.hpp"

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "case_cells.hpp"
#include "layout/engine.hpp"
#include "lef/lef_writer.hpp"
#include "tech/sg13g2.hpp"

using zurad::geom::Box;
using zurad::geom::Coord;
using zurad::layout::Layout;

namespace layer = zurad::tech::layer;

namespace {

zurad::spice::Subcircuit case_schematic(const std::string& name) {
    return zurad::spice::read_subcircuit(std::string(ZURAD_SOURCE_DIR "/tests/cases/") + name + ".spice", name);
}

Layout inverter() { return zurad::layout::build(zurad::cases::inv_1(), case_schematic("zr_case_inv_1")); }

Layout cut_poly() { return zurad::layout::build(zurad::cases::cut_poly_1(), case_schematic("zr_case_cut_poly_1")); }

std::vector<Box> on_layer_between(const Layout& layout, const zurad::geom::Layer& shape_layer, Coord x0, Coord x1) {
    std::vector<Box> found;
    for (const auto& box : layout.cell.boxes_on(shape_layer)) {
        if (box.x0 >= x0 && box.x1 <= x1) found.push_back(box);
    }
    return found;
}

bool has_box(const Layout& layout, const zurad::geom::Layer& shape_layer, const Box& wanted) {
    const auto boxes = layout.cell.boxes_on(shape_layer);
    return std::find(boxes.begin(), boxes.end(), wanted) != boxes.end();
}

}  // namespace

// -----------------------------------------------------------------------------
// Inverter on CoreSite
// -----------------------------------------------------------------------------
// The frame numbers are those of the kit's sg13g2_inv_1, which is 1.44 um wide
// as well: rails, ties, NWell and pSD.
TEST_CASE("inverter builds on CoreSite") {
    const Layout layout = inverter();
    CHECK_EQ(layout.site.name, std::string("CoreSite"));
    CHECK_EQ(layout.frame, std::string("single_row"));
    CHECK_EQ(layout.width, Coord{1440});
    CHECK_EQ(layout.height, Coord{3780});

    CHECK(has_box(layout, layer::Metal1, Box{0, -220, 1440, 220}));
    CHECK(has_box(layout, layer::Metal1, Box{0, 3560, 1440, 4000}));
    CHECK(has_box(layout, layer::Activ, Box{0, -150, 1440, 150}));
    CHECK(has_box(layout, layer::Activ, Box{0, 3630, 1440, 3930}));
    CHECK(has_box(layout, layer::NWell, Box{-240, 1750, 1680, 4170}));
    CHECK(has_box(layout, layer::pSD, Box{-70, -180, 1510, 180}));
    CHECK(has_box(layout, layer::pSD, Box{-70, 1760, 1510, 3600}));
    CHECK(has_box(layout, layer::prBoundary, Box{0, 0, 1440, 3780}));
}

TEST_CASE("inverter has two transistors and no upper half") {
    const Layout layout = inverter();
    CHECK_EQ(layout.diffusion.size(), std::size_t{2});
    CHECK_EQ(layout.cell.boxes_on(layer::GatPoly).size(), std::size_t{2});  // gate and contact pad
    CHECK_THROWS(layout.half_spacing());
    for (const auto& [shape_layer, boxes] : layout.cell.boxes()) {
        if (shape_layer == layer::NWell || shape_layer == layer::pSD) continue;
        for (const auto& box : boxes) CHECK(box.y1 <= 4000);
    }
}

TEST_CASE("inverter LEF sits on CoreSite") {
    const auto layout = inverter();
    std::ostringstream out;
    zurad::lef::write_library(out, {&layout});
    const std::string text = out.str();
    CHECK(text.find("  SITE CoreSite ;\n") != std::string::npos);
    CHECK(text.find("  SIZE 1.44 BY 3.78 ;\n") != std::string::npos);
    CHECK(text.find("SITE CoreSite\n") == std::string::npos);  // the kit's site is not written again
}

// -----------------------------------------------------------------------------
// Cut poly column in the double row
// -----------------------------------------------------------------------------
// Column G2 holds the transmission gate: XMTN with gate E below the cut and
// XMTP with gate EN above it, each with a poly contact of its own.
TEST_CASE("cut column builds with a poly contact on each part") {
    const Layout layout = cut_poly();
    CHECK_EQ(layout.site.name, std::string("zr_dh_site"));

    std::vector<Coord> gate_x;
    for (const auto& contact : layout.contacts) {
        if (contact.net == "E" || contact.net == "EN") gate_x.push_back((contact.box.x0 + contact.box.x1) / 2);
    }
    CHECK_EQ(gate_x.size(), std::size_t{2});
    CHECK_EQ(gate_x[0], gate_x[1]);

    const Coord column = gate_x[0];
    std::vector<Box> poly = on_layer_between(layout, layer::GatPoly, column - 150, column + 150);
    std::sort(poly.begin(), poly.end(), [](const Box& a, const Box& b) { return a.y0 < b.y0; });

    // two gate pieces and two pads; the pieces do not touch
    CHECK_EQ(poly.size(), std::size_t{4});
    const Box& lower_gate = poly.front();
    const Box& upper_gate = poly.back();
    CHECK(lower_gate.y1 < upper_gate.y0);
    CHECK(upper_gate.y0 - lower_gate.y1 >= zurad::tech::rule::Gat_b);
}

TEST_CASE("cut column contacts sit on gap_low and gap_high") {
    const Layout layout = cut_poly();
    const auto& frame = zurad::layout::double_row();
    for (const auto& contact : layout.contacts) {
        const Coord centre = (contact.box.y0 + contact.box.y1) / 2;
        if (contact.net == "E") CHECK_EQ(centre, frame.track("gap_low"));
        if (contact.net == "EN") CHECK_EQ(centre, frame.track("gap_high"));
    }
}

TEST_CASE("cut column without the cut is refused") {
    auto plan = zurad::cases::cut_poly_1();
    plan.cuts.clear();
    CHECK_THROWS(zurad::layout::build(plan, case_schematic("zr_case_cut_poly_1")));
}

// -----------------------------------------------------------------------------
// Fill plans
// -----------------------------------------------------------------------------
// A fill cell is a template with no device rows: rails, ties, NWell and pSD.
TEST_CASE("fill plan builds on both templates") {
    const auto ports = zurad::spice::parse_subcircuit(".subckt zr_case_fill VDD VSS\n.ends zr_case_fill\n",
                                                      "zr_case_fill", "tests/cases/zr_case_fill.spice");
    for (auto name : {zurad::layout::TemplateName::single_row, zurad::layout::TemplateName::double_row}) {
        zurad::layout::Plan plan;
        plan.name = "zr_case_fill";
        plan.frame = name;
        plan.sites = 1;
        const Layout layout = zurad::layout::build(plan, ports);
        CHECK_EQ(layout.width, Coord{480});
        CHECK_EQ(layout.height, zurad::layout::template_named(name).height());
        CHECK(layout.diffusion.empty());
        CHECK(layout.cell.boxes_on(layer::GatPoly).empty());
        CHECK_EQ(layout.cell.boxes_on(layer::NWell).size(), std::size_t{1});
        CHECK_EQ(layout.cell.boxes_on(layer::Activ).size(), static_cast<std::size_t>(name == zurad::layout::TemplateName::double_row ? 3 : 2));
    }
}

TEST_CASE("fill plan with a route is refused") {
    const auto ports = zurad::spice::parse_subcircuit(".subckt zr_case_fill VDD VSS\n.ends zr_case_fill\n",
                                                      "zr_case_fill", "tests/cases/zr_case_fill.spice");
    zurad::layout::Plan plan;
    plan.name = "zr_case_fill";
    plan.sites = 1;
    plan.routes.push_back({zurad::layout::Half::lower, "VSS", {{0, "vss"}, {0, "n_low"}}});
    CHECK_THROWS(zurad::layout::build(plan, ports));
}

