// =============================================================================
// test_layout.cpp : layout engine and the AND-NAND plan
// =============================================================================
#include "check.hpp"

#include <algorithm>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "layout/engine.hpp"
#include "tech/sg13g2.hpp"

using zurad::geom::Box;
using zurad::geom::Coord;
using zurad::layout::Bridge;
using zurad::layout::Contact;
using zurad::layout::DeviceRow;
using zurad::layout::Diffusion;
using zurad::layout::Half;
using zurad::layout::Layout;
using zurad::layout::Plan;
using zurad::layout::Polarity;
using zurad::layout::Template;
using zurad::layout::Wire;

namespace layer = zurad::tech::layer;
namespace frame = zurad::tech::frame;
namespace rule = zurad::tech::rule;

namespace {

const Template& double_row() {
    static const Template shape = Template::double_row();
    return shape;
}

Layout drawn() { return zurad::layout::build(zurad::cells::d2ra_andnand2_1(), double_row()); }

// three inputs that cross the middle rail, four device rows
Plan crossing_plan(int sites) {
    Plan plan;
    plan.name = "zr_crossing";
    plan.sites = sites;
    plan.columns = {{"A", "A"}, {"B", "B"}, {"C", "C"}};
    plan.rows = {
        DeviceRow{Half::lower, Polarity::n, 0, 6}, DeviceRow{Half::lower, Polarity::p, 0, 6},
        DeviceRow{Half::upper, Polarity::n, 0, 6}, DeviceRow{Half::upper, Polarity::p, 0, 6},
    };
    return plan;
}

std::vector<Box> middle_ties(const Layout& layout) {
    std::vector<Box> pieces;
    for (const auto& box : layout.cell.boxes_on(layer::Activ)) {
        if (box.y0 == frame::row_height - frame::tie_half && box.y1 == frame::row_height + frame::tie_half) {
            pieces.push_back(box);
        }
    }
    return pieces;
}

Diffusion piece(Half half, Polarity polarity, Coord low, Coord high) {
    return Diffusion{half, polarity, Box{0, low, 1000, high}};
}

}  // namespace

// -----------------------------------------------------------------------------
// D2RA AND-NAND2 as drawn
// -----------------------------------------------------------------------------
TEST_CASE("and-nand2 cell size") {
    const Layout layout = drawn();
    CHECK_EQ(layout.width, Coord{5760});
    CHECK_EQ(layout.height, Coord{7560});
    CHECK_EQ(layout.width, 12 * frame::site_width);
    CHECK_EQ(layout.height, 2 * frame::row_height);

    const auto outline = layout.cell.boxes_on(layer::prBoundary);
    CHECK_EQ(outline.size(), std::size_t{1});
    CHECK(outline.front() == (Box{0, 0, 5760, 7560}));
}

TEST_CASE("and-nand2 boxes on the 5 nm grid") {
    const Layout layout = drawn();
    std::size_t count = 0;
    for (const auto& [shape_layer, boxes] : layout.cell.boxes()) {
        for (const auto& box : boxes) {
            CHECK(box.x0 % zurad::tech::rule::grid == 0);
            CHECK(box.y0 % zurad::tech::rule::grid == 0);
            CHECK(box.x1 % zurad::tech::rule::grid == 0);
            CHECK(box.y1 % zurad::tech::rule::grid == 0);
            ++count;
        }
    }
    CHECK(count > 0);
}

TEST_CASE("and-nand2 has 22 transistors") {
    const Plan plan = zurad::cells::d2ra_andnand2_1();
    const Layout layout = zurad::layout::build(plan, double_row());

    // from the plan
    int planned = 0;
    for (const auto& row : plan.rows) {
        for (int index = row.first + 1; index < row.last; index += 2) {
            const auto& column = plan.columns.at(static_cast<std::size_t>(index / 2));
            if (!(row.half == Half::lower ? column.lower : column.upper).empty()) ++planned;
        }
    }
    CHECK_EQ(planned, 22);

    // from the geometry, poly that runs right across a device row
    int crossings = 0;
    for (const auto& poly : layout.cell.boxes_on(layer::GatPoly)) {
        for (const auto& row : layout.diffusion) {
            const Box& active = row.box;
            if (poly.x0 > active.x0 && poly.x1 < active.x1 && poly.y0 < active.y0 && poly.y1 > active.y1) {
                CHECK_EQ(poly.width(), rule::Gat_a);
                ++crossings;
            }
        }
    }
    CHECK_EQ(crossings, 22);
}

TEST_CASE("and-nand2 half spacing") {
    const Template& shape = double_row();
    const Coord height = 2 * shape.row_height();

    // upper half mirrors the lower, so PMOS faces PMOS across the middle rail
    const Coord halves = height - 2 * shape.pmos_high;
    const Coord opposite = height - shape.pmos_high - shape.nmos_high;
    CHECK_EQ(halves, Coord{1200});
    CHECK_EQ(opposite, Coord{2940});

    const auto spacing = drawn().half_spacing();
    CHECK_EQ(spacing.halves_nm, 1200.0);
    CHECK_EQ(spacing.opposite_polarity_nm, 2940.0);
}

TEST_CASE("and-nand2 gate area by input") {
    const Layout layout = drawn();
    const Template& shape = double_row();

    // one NMOS and one PMOS gate, in um2
    const double pair = static_cast<double>((shape.nmos_high - shape.nmos_low) + (shape.pmos_high - shape.pmos_low)) *
                        static_cast<double>(rule::Gat_a) * 1e-6;
    CHECK_NEAR(pair, 0.2392, 1e-12);

    CHECK_EQ(layout.gate_area_um2.size(), std::size_t{4});
    CHECK_NEAR(layout.gate_area_um2.at("A"), 3 * pair, 1e-9);
    CHECK_NEAR(layout.gate_area_um2.at("B"), 2 * pair, 1e-9);
    CHECK_NEAR(layout.gate_area_um2.at("C"), 3 * pair, 1e-9);
    CHECK_NEAR(layout.gate_area_um2.at("D"), 3 * pair, 1e-9);
}

TEST_CASE("and-nand2 split n-well tie meets Act.d") {
    const Layout layout = drawn();
    const auto pieces = middle_ties(layout);
    CHECK(pieces.size() > 1);
    for (const auto& box : pieces) {
        CHECK(zurad::geom::union_area_nm2({box}) >= zurad::tech::Act_d_nm2);
        for (const auto& poly : layout.cell.boxes_on(layer::GatPoly)) {
            CHECK(zurad::geom::distance(box, poly) >= static_cast<double>(rule::Gat_d));
        }
    }
    CHECK_EQ(pieces.front().x0, Coord{0});
    CHECK_EQ(pieces.back().x1, layout.width);
}

// -----------------------------------------------------------------------------
// Split tie at the Act.d limit
// -----------------------------------------------------------------------------
// Between two neighbouring crossings the tie piece is 2 x pitch - 270 nm long
// and 300 nm tall. A 340 nm pitch gives 410 nm (123000 nm2, kept) and a
// 335 nm pitch gives 400 nm (120000 nm2, under Act.d, left out).
TEST_CASE("tie piece just over Act.d is kept") {
    Template shape = Template::double_row();
    shape.pitch = 340;
    const Layout layout = zurad::layout::build(crossing_plan(6), shape);
    const auto pieces = middle_ties(layout);
    CHECK_EQ(pieces.size(), std::size_t{4});
    CHECK_EQ(pieces[1].width(), Coord{410});
    CHECK_EQ(pieces[2].width(), Coord{410});
}

TEST_CASE("tie piece just under Act.d is left out") {
    Template shape = Template::double_row();
    shape.pitch = 335;
    const Layout layout = zurad::layout::build(crossing_plan(6), shape);
    const auto pieces = middle_ties(layout);
    CHECK_EQ(pieces.size(), std::size_t{2});
    for (const auto& box : pieces) CHECK(zurad::geom::union_area_nm2({box}) >= zurad::tech::Act_d_nm2);
}

// -----------------------------------------------------------------------------
// Half spacing on hand-made diffusion
// -----------------------------------------------------------------------------
// the figures must not depend on the order of the diffusion list
static void check_both_orders(Layout& layout, double halves_nm, double opposite_nm) {
    for (int pass = 0; pass < 2; ++pass) {
        const auto spacing = layout.half_spacing();
        CHECK_EQ(spacing.halves_nm, halves_nm);
        CHECK_EQ(spacing.opposite_polarity_nm, opposite_nm);
        std::reverse(layout.diffusion.begin(), layout.diffusion.end());
    }
}

TEST_CASE("half spacing picks the least, n below p") {
    Layout layout("zr_spacing");
    layout.diffusion = {
        piece(Half::lower, Polarity::n, 0, 100),     piece(Half::lower, Polarity::p, 200, 300),
        piece(Half::upper, Polarity::p, 500, 600),   piece(Half::upper, Polarity::n, 900, 1000),
    };
    check_both_orders(layout, 200.0, 400.0);
}

TEST_CASE("half spacing picks the least, p below n") {
    Layout layout("zr_spacing");
    layout.diffusion = {
        piece(Half::lower, Polarity::p, 0, 100),     piece(Half::lower, Polarity::n, 200, 300),
        piece(Half::upper, Polarity::n, 500, 600),   piece(Half::upper, Polarity::p, 900, 1000),
    };
    check_both_orders(layout, 200.0, 400.0);
}

TEST_CASE("half spacing, nearest pair first or last") {
    Layout layout("zr_spacing");
    const Diffusion near_n = piece(Half::upper, Polarity::n, 350, 400);  // 50 nm above lower p
    const Diffusion far_n = piece(Half::upper, Polarity::n, 700, 800);
    const Diffusion upper_p = piece(Half::upper, Polarity::p, 1200, 1300);
    const Diffusion lower_n = piece(Half::lower, Polarity::n, 0, 100);
    const Diffusion lower_p = piece(Half::lower, Polarity::p, 200, 300);

    layout.diffusion = {near_n, far_n, upper_p, lower_n, lower_p};
    auto spacing = layout.half_spacing();
    CHECK_EQ(spacing.halves_nm, 50.0);
    CHECK_EQ(spacing.opposite_polarity_nm, 50.0);

    layout.diffusion = {lower_p, lower_n, upper_p, far_n, near_n};
    spacing = layout.half_spacing();
    CHECK_EQ(spacing.halves_nm, 50.0);
    CHECK_EQ(spacing.opposite_polarity_nm, 50.0);
}

TEST_CASE("half spacing with a half missing throws") {
    Layout layout("zr_spacing");
    CHECK_THROWS(layout.half_spacing());

    layout.diffusion = {piece(Half::lower, Polarity::n, 0, 100), piece(Half::lower, Polarity::p, 200, 300)};
    CHECK_THROWS(layout.half_spacing());

    // no upper PMOS leaves one opposite pair unmeasured
    layout.diffusion.push_back(piece(Half::upper, Polarity::n, 900, 1000));
    CHECK_THROWS(layout.half_spacing());
}

// -----------------------------------------------------------------------------
// Plan validation
// -----------------------------------------------------------------------------
TEST_CASE("plan with its own site count builds") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    CHECK_EQ(plan.sites, 12);
    CHECK_EQ(zurad::layout::build(plan, double_row()).width, Coord{5760});
}

TEST_CASE("plan one site too narrow throws") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.sites -= 1;
    CHECK_THROWS(zurad::layout::build(plan, double_row()));
    plan.sites = 0;
    CHECK_THROWS(zurad::layout::build(plan, double_row()));
}

TEST_CASE("unknown track throws") {
    Plan contact = zurad::cells::d2ra_andnand2_1();
    contact.contacts.push_back(Contact{Half::lower, "VSS", 0, "n_mid"});
    CHECK_THROWS(zurad::layout::build(contact, double_row()));

    Plan wire = zurad::cells::d2ra_andnand2_1();
    wire.wires.push_back(Wire{Half::lower, "VSS", {{0, "rail"}, {0, "n_mid"}}});
    CHECK_THROWS(zurad::layout::build(wire, double_row()));

    CHECK_THROWS(double_row().track(""));
    CHECK_EQ(double_row().track("middle"), frame::row_height);
}

TEST_CASE("diagonal wire segment throws") {
    Plan first = zurad::cells::d2ra_andnand2_1();
    first.wires.push_back(Wire{Half::lower, "VSS", {{0, "rail"}, {2, "n_low"}}});
    CHECK_THROWS(zurad::layout::build(first, double_row()));

    Plan later = zurad::cells::d2ra_andnand2_1();
    later.wires.push_back(Wire{Half::upper, "VSS", {{2, "rail"}, {2, "n_low"}, {4, "n_high"}}});
    CHECK_THROWS(zurad::layout::build(later, double_row()));
}

TEST_CASE("wire of one point throws") {
    Plan single = zurad::cells::d2ra_andnand2_1();
    single.wires.push_back(Wire{Half::lower, "VSS", {{0, "rail"}}});
    CHECK_THROWS(zurad::layout::build(single, double_row()));

    Plan none = zurad::cells::d2ra_andnand2_1();
    none.wires.push_back(Wire{Half::lower, "VSS", {}});
    CHECK_THROWS(zurad::layout::build(none, double_row()));
}

TEST_CASE("grid index at the last slot builds") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    const int last = 2 * static_cast<int>(plan.columns.size());
    CHECK_EQ(last, 14);
    plan.contacts.push_back(Contact{Half::lower, "VSS", last, "rail"});
    plan.wires.push_back(Wire{Half::lower, "VSS", {{12, "rail"}, {last, "rail"}}});
    plan.pins.front().x_to = last;
    (void)zurad::layout::build(plan, double_row());
}

TEST_CASE("grid index past the last slot throws") {
    const int past = 2 * static_cast<int>(zurad::cells::d2ra_andnand2_1().columns.size()) + 1;

    Plan contact = zurad::cells::d2ra_andnand2_1();
    contact.contacts.push_back(Contact{Half::lower, "VSS", past, "rail"});
    CHECK_THROWS(zurad::layout::build(contact, double_row()));

    Plan wire = zurad::cells::d2ra_andnand2_1();
    wire.wires.push_back(Wire{Half::lower, "VSS", {{12, "rail"}, {past, "rail"}}});
    CHECK_THROWS(zurad::layout::build(wire, double_row()));

    Plan row = zurad::cells::d2ra_andnand2_1();
    row.rows.front().last = past + 1;
    CHECK_THROWS(zurad::layout::build(row, double_row()));

    Plan bridge = zurad::cells::d2ra_andnand2_1();
    bridge.bridges.push_back(Bridge{Half::lower, 13, past, false});
    CHECK_THROWS(zurad::layout::build(bridge, double_row()));
}

TEST_CASE("grid index before the first slot throws") {
    Plan contact = zurad::cells::d2ra_andnand2_1();
    contact.contacts.push_back(Contact{Half::lower, "VSS", -1, "rail"});
    CHECK_THROWS(zurad::layout::build(contact, double_row()));

    Plan row = zurad::cells::d2ra_andnand2_1();
    row.rows.front().first = -2;
    CHECK_THROWS(zurad::layout::build(row, double_row()));
}

// Pin metal at grid index 15 lands outside the 5760 nm cell, so the plan must
// be refused like any other index past the last slot.
TEST_CASE("pin grid index past the last slot throws") {
    const int past = 2 * static_cast<int>(zurad::cells::d2ra_andnand2_1().columns.size()) + 1;

    Plan to = zurad::cells::d2ra_andnand2_1();
    to.pins.front().x_to = past;
    CHECK_THROWS(zurad::layout::build(to, double_row()));

    Plan from = zurad::cells::d2ra_andnand2_1();
    from.pins.front().x_from = -1;
    CHECK_THROWS(zurad::layout::build(from, double_row()));
}

TEST_CASE("bridge between two nets throws") {
    Plan nets = zurad::cells::d2ra_andnand2_1();
    nets.bridges.push_back(Bridge{Half::lower, 1, 11, true});  // A to D
    CHECK_THROWS(zurad::layout::build(nets, double_row()));

    Plan empty = zurad::cells::d2ra_andnand2_1();
    empty.bridges.push_back(Bridge{Half::upper, 1, 3, true});  // no gate to D
    CHECK_THROWS(zurad::layout::build(empty, double_row()));

    Plan slot = zurad::cells::d2ra_andnand2_1();
    slot.bridges.push_back(Bridge{Half::lower, 2, 9, true});
    CHECK_THROWS(zurad::layout::build(slot, double_row()));
}

TEST_CASE("poly contact on another net's gate throws") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    bool changed = false;
    for (auto& contact : plan.contacts) {
        if (contact.half == Half::lower && contact.x == 1 && contact.net == "A") {
            contact.net = "B";
            changed = true;
        }
    }
    CHECK(changed);
    CHECK_THROWS(zurad::layout::build(plan, double_row()));
}

TEST_CASE("row starting on a gate column throws") {
    Plan first = zurad::cells::d2ra_andnand2_1();
    first.rows.front().first = 1;
    CHECK_THROWS(zurad::layout::build(first, double_row()));

    Plan last = zurad::cells::d2ra_andnand2_1();
    last.rows.front().last = 13;
    CHECK_THROWS(zurad::layout::build(last, double_row()));

    Plan backwards = zurad::cells::d2ra_andnand2_1();
    backwards.rows.front().first = 14;
    backwards.rows.front().last = 14;
    CHECK_THROWS(zurad::layout::build(backwards, double_row()));
}

TEST_CASE("plan without rows throws") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.rows.clear();
    CHECK_THROWS(zurad::layout::build(plan, double_row()));
}
