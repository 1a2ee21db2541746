// =============================================================================
// test_layout.cpp : layout engine and the library cell plans
// =============================================================================
#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder"
#endif

#include "check.hpp"

#include <algorithm>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "cells/views.hpp"
#include "gds/gds_writer.hpp"
#include "layout/diffusion.hpp"
#include "layout/engine.hpp"
#include "tech/sg13g2.hpp"

using zurad::geom::Box;
using zurad::geom::Coord;
using zurad::layout::Diffusion;
using zurad::layout::Half;
using zurad::layout::Layout;
using zurad::layout::PinShape;
using zurad::layout::Plan;
using zurad::layout::Polarity;
using zurad::layout::Route;
using zurad::layout::Template;

namespace layer = zurad::tech::layer;
namespace rule = zurad::tech::rule;

namespace {

const zurad::spice::Subcircuit& schematic() {
    static const auto cell = zurad::spice::read_subcircuit(ZURAD_SOURCE_DIR "/cells/zr_d2ra_andnand2_1.spice",
                                                           "zr_d2ra_andnand2_1");
    return cell;
}

Layout drawn() { return zurad::layout::build(zurad::cells::d2ra_andnand2_1(), schematic()); }

// Every step that nothing widens is the least step. At 365 nm, the widest
// step of the plan, every step is equal.
Layout drawn_at_least_step(Coord step) {
    Template frame = zurad::layout::double_row();
    frame.contact_to_gate = step - rule::Gat_a / 2;
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.sites = 12;
    return zurad::layout::build(plan, frame, schematic());
}

// tie Activ under the middle VDD rail
std::vector<Box> middle_ties(const Layout& layout) {
    const Coord row = zurad::layout::double_row().row_height;
    const Coord tie = zurad::layout::double_row().tie_half;
    std::vector<Box> pieces;
    for (const auto& box : layout.cell.boxes_on(layer::Activ)) {
        if (box.y0 == row - tie && box.y1 == row + tie) pieces.push_back(box);
    }
    std::sort(pieces.begin(), pieces.end(), [](const Box& a, const Box& b) { return a.x0 < b.x0; });
    return pieces;
}

Diffusion piece(Half half, Polarity polarity, Coord low, Coord high) {
    return Diffusion{half, polarity, Box{0, low, 1000, high}};
}

// poly that runs right across a device row is a transistor
std::vector<Box> gates_across_rows(const Layout& layout) {
    std::vector<Box> gates;
    for (const auto& poly : layout.cell.boxes_on(layer::GatPoly)) {
        for (const auto& row : layout.diffusion) {
            const Box& active = row.box;
            if (poly.x0 > active.x0 && poly.x1 < active.x1 && poly.y0 < active.y0 && poly.y1 > active.y1) {
                gates.push_back(poly);
            }
        }
    }
    return gates;
}

std::string gds_bytes(const Layout& layout) {
    std::ostringstream out;
    zurad::gds::write_library(out, layout.cell.name(), {&layout.cell});
    return out.str();
}

}  // namespace

// -----------------------------------------------------------------------------
// D2RA AND-NAND2 as drawn
// -----------------------------------------------------------------------------
TEST_CASE("and-nand2 cell size and site") {
    const Layout layout = drawn();
    CHECK_EQ(layout.width, Coord{4800});
    CHECK_EQ(layout.height, Coord{7560});
    CHECK_EQ(layout.site.name, std::string("zr_dh_site"));
    CHECK_EQ(layout.frame, std::string("double_row"));

    const auto outline = layout.cell.boxes_on(layer::prBoundary);
    CHECK_EQ(outline.size(), std::size_t{1});
    CHECK(outline.front() == (Box{0, 0, 4800, 7560}));
}

TEST_CASE("and-nand2 boxes on the 5 nm grid") {
    const Layout layout = drawn();
    std::size_t count = 0;
    for (const auto& [shape_layer, boxes] : layout.cell.boxes()) {
        for (const auto& box : boxes) {
            CHECK(box.x0 % rule::grid == 0);
            CHECK(box.y0 % rule::grid == 0);
            CHECK(box.x1 % rule::grid == 0);
            CHECK(box.y1 % rule::grid == 0);
            ++count;
        }
    }
    CHECK(count > 0);
}

TEST_CASE("and-nand2 has 22 transistors") {
    const auto gates = gates_across_rows(drawn());
    for (const auto& poly : gates) CHECK_EQ(poly.width(), rule::Gat_a);
    CHECK_EQ(gates.size(), std::size_t{22});
}

// Every slot whose net leaves it takes a contact on each free track of its
// row; the series nodes ny_ac, ny_d, py_ca, nz_a and pz_cd stay bare. Ties
// give VSS 10 contacts a rail and VDD 5 on the split middle tie.
TEST_CASE("and-nand2 contacts by net") {
    std::map<std::string, int> count;
    for (const auto& contact : drawn().contacts) ++count[contact.net];

    const std::map<std::string, int> expected = {
        {"A", 1},      {"B", 1},      {"C", 1},      {"D", 1},      {"Y", 3},      {"Z", 3},
        {"ny_or", 4},  {"nz_cd", 4},  {"py_mid", 9}, {"pz_mid", 6}, {"VDD", 11 + 5}, {"VSS", 6 + 20},
    };
    for (const auto& [net, number] : expected) CHECK_EQ(count[net], number);
    CHECK_EQ(count.size(), expected.size());
    for (const char* bare : {"ny_ac", "ny_d", "py_ca", "nz_a", "pz_cd"}) CHECK_EQ(count.count(bare), std::size_t{0});
}

TEST_CASE("and-nand2 half spacing") {
    const Template& frame = zurad::layout::double_row();
    const Coord height = frame.height();

    // upper half mirrors the lower, so PMOS faces PMOS across the middle rail
    CHECK_EQ(height - 2 * frame.pmos.high, Coord{1200});
    CHECK_EQ(height - frame.pmos.high - frame.nmos.high, Coord{2940});

    const auto spacing = drawn().half_spacing();
    CHECK_EQ(spacing.halves_nm, 1200.0);
    CHECK_EQ(spacing.opposite_polarity_nm, 2940.0);
}

TEST_CASE("and-nand2 gate area by input") {
    const Layout layout = drawn();

    // one 0.72 um NMOS and one 1.12 um PMOS gate of 0.13 um, in um2
    const double pair = (0.72 + 1.12) * 0.13;
    CHECK_EQ(layout.gate_area_um2.size(), std::size_t{4});
    CHECK_NEAR(layout.gate_area_um2.at("A"), 3 * pair, 1e-9);
    CHECK_NEAR(layout.gate_area_um2.at("B"), 2 * pair, 1e-9);
    CHECK_NEAR(layout.gate_area_um2.at("C"), 3 * pair, 1e-9);
    CHECK_NEAR(layout.gate_area_um2.at("D"), 3 * pair, 1e-9);
}

TEST_CASE("and-nand2 pins on their nets") {
    const Layout layout = drawn();
    std::map<std::string, int> signal;
    for (const auto& pin : layout.pins) {
        if (!pin.supply) ++signal[pin.net];
        CHECK_EQ(pin.output, pin.net == "Y" || pin.net == "Z");
    }
    CHECK_EQ(signal.size(), std::size_t{6});
    for (const auto& [net, number] : signal) CHECK_EQ(number, 1);
}

TEST_CASE("building twice gives the same GDS bytes") {
    const std::string first = gds_bytes(drawn());
    const std::string second = gds_bytes(drawn());
    CHECK(!first.empty());
    CHECK(first == second);
}

// -----------------------------------------------------------------------------
// Split n-well tie
// -----------------------------------------------------------------------------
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

// Between G4 and G5 and between G5 and G6 the tie piece is 460 nm long and
// holds no contact place of the 480 nm site grid, so each takes one contact at
// its middle (3975 and 4705 nm). Every tie contact must lie in its piece with
// Cnt.c to spare.
TEST_CASE("tie piece off the site grid takes a centred contact") {
    const Layout layout = drawn_at_least_step(365);
    const Coord row = zurad::layout::double_row().row_height;
    const Coord reach = rule::Cnt_a / 2 + rule::Cnt_c;
    std::vector<Coord> centres;
    for (const auto& contact : layout.contacts) {
        if (contact.box.y0 < row && row < contact.box.y1) centres.push_back((contact.box.x0 + contact.box.x1) / 2);
    }
    CHECK_EQ(centres.size(), std::size_t{9});

    const auto pieces = middle_ties(layout);
    for (Coord centre : centres) {
        const bool inside = std::any_of(pieces.begin(), pieces.end(), [&](const Box& piece) {
            return piece.x0 + reach <= centre && centre + reach <= piece.x1;
        });
        CHECK(inside);
    }
    for (Coord middle : {Coord{3975}, Coord{4705}}) {
        CHECK(middle % zurad::tech::frame::tie_cont_pitch != zurad::tech::frame::tie_cont_offset);
        CHECK(std::find(centres.begin(), centres.end(), middle) != centres.end());
        const bool centred = std::any_of(pieces.begin(), pieces.end(), [&](const Box& piece) {
            return (piece.x0 + piece.x1) / 2 == middle && piece.width() == 460;
        });
        CHECK(centred);
    }
}

// Between G5 and G6 the tie piece is 2 x step - 270 nm long and 300 nm tall.
// A 340 nm least step gives 410 nm (123000 nm2, kept) and a 335 nm one gives
// 400 nm (120000 nm2, under Act.d, left out).
TEST_CASE("tie piece just over Act.d is kept") {
    const auto pieces = middle_ties(drawn_at_least_step(340));
    const bool kept = std::any_of(pieces.begin(), pieces.end(), [](const Box& piece) { return piece.width() == 410; });
    CHECK(kept);
}

TEST_CASE("tie piece just under Act.d is left out") {
    const auto pieces = middle_ties(drawn_at_least_step(335));
    for (const auto& box : pieces) {
        CHECK(box.width() != 400);
        CHECK(zurad::geom::union_area_nm2({box}) >= zurad::tech::Act_d_nm2);
    }
}

// -----------------------------------------------------------------------------
// Half spacing on made-up diffusion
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
// Route forms
// -----------------------------------------------------------------------------
TEST_CASE("route on an unknown track is refused") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.routes.push_back(Route{Half::lower, "VSS", {{0, "vss"}, {0, "n_mid"}}});
    CHECK_THROWS(zurad::layout::build(plan, schematic()));
}

TEST_CASE("diagonal route segment is refused") {
    Plan first = zurad::cells::d2ra_andnand2_1();
    first.routes.push_back(Route{Half::lower, "VSS", {{0, "vss"}, {2, "n_low"}}});
    CHECK_THROWS(zurad::layout::build(first, schematic()));

    Plan later = zurad::cells::d2ra_andnand2_1();
    later.routes.push_back(Route{Half::upper, "VSS", {{2, "vss"}, {2, "n_low"}, {4, "n_high"}}});
    CHECK_THROWS(zurad::layout::build(later, schematic()));
}

TEST_CASE("route of one point is refused") {
    Plan single = zurad::cells::d2ra_andnand2_1();
    single.routes.push_back(Route{Half::lower, "VSS", {{0, "vss"}}});
    CHECK_THROWS(zurad::layout::build(single, schematic()));

    Plan none = zurad::cells::d2ra_andnand2_1();
    none.routes.push_back(Route{Half::lower, "VSS", {}});
    CHECK_THROWS(zurad::layout::build(none, schematic()));
}

TEST_CASE("route of a net the schematic lacks is refused") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.routes.push_back(Route{Half::lower, "nx_missing", {{0, "vss"}, {0, "n_low"}}});
    CHECK_THROWS(zurad::layout::build(plan, schematic()));
}

// -----------------------------------------------------------------------------
// Library cells
// -----------------------------------------------------------------------------
namespace {

Layout drawn_cell(const std::string& name, int sites_less = 0) {
    const auto& entry = zurad::cells::find(name);
    Plan plan = entry.plan();
    plan.sites -= sites_less;
    return zurad::layout::build(plan, zurad::cells::schematic_of(entry, ZURAD_SOURCE_DIR "/cells"));
}

}  // namespace

// A loosely drawn cell would charge its topology for the drawing in the study.
// A cell of one site has none to give up, and a plan of no sites is refused.
TEST_CASE("every library cell on the fewest sites its plan allows") {
    for (const auto& entry : zurad::cells::library()) {
        CHECK(drawn_cell(entry.name).width > 0);
        const std::string reason = entry.plan().sites == 1 ? "no sites" : "reaches past the cell edge";
        bool refused = false;
        try {
            drawn_cell(entry.name, 1);
        } catch (const zurad::layout::PlanError& error) {
            refused = std::string(error.what()).find(reason) != std::string::npos;
        }
        CHECK(refused);
    }
}

TEST_CASE("single-height cells: size and devices") {
    const std::map<std::string, std::pair<Coord, int>> expected = {
        {"zr_nand2_1", {1920, 4}},
        {"zr_maj3_1", {4320, 14}},
        {"zr_maj3_2", {4800, 16}},
        {"zr_filter_short_1", {6240, 16}},
        {"zr_inv3_1", {2400, 6}},
        {"zr_filter_long_1", {6720, 16}},
    };
    for (const auto& [name, size] : expected) {
        const Layout layout = drawn_cell(name);
        CHECK_EQ(layout.width, size.first);
        CHECK_EQ(layout.height, Coord{3780});
        CHECK_EQ(layout.site.name, std::string("CoreSite"));
        CHECK_EQ(gates_across_rows(layout).size(), static_cast<std::size_t>(size.second));
    }
}

// the kit's sg13g2_nand2_1 is 1.92 um wide too
TEST_CASE("nand2 on four sites, as the kit's") {
    CHECK_EQ(drawn_cell("zr_nand2_1").width, Coord{4 * zurad::tech::frame::site_width});
}

// The kit's sg13g2_inv_2 takes four sites and sg13g2_inv_4 six. Three shared
// fingers take 1.83 um of Activ and half of Act.b at each side, 2.04 um, which
// is more than four sites hold.
TEST_CASE("inv3 on five sites, between the kit's inv_2 and inv_4") {
    CHECK_EQ(drawn_cell("zr_inv3_1").width, Coord{5 * zurad::tech::frame::site_width});
}

// Y takes every free track on slots 1 and 3, and the middle supply slot gives
// up the track that Y runs along. Each tie holds 5 contacts.
TEST_CASE("inv3 contacts by net") {
    std::map<std::string, int> count;
    for (const auto& contact : drawn_cell("zr_inv3_1").contacts) ++count[contact.net];

    const std::map<std::string, int> expected = {{"A", 2}, {"Y", 10}, {"VSS", 3 + 5}, {"VDD", 5 + 5}};
    for (const auto& [net, number] : expected) CHECK_EQ(count[net], number);
    CHECK_EQ(count.size(), expected.size());
}

// X of each filter also drives the keeper's gates
TEST_CASE("filter output that drives a gate is still an output") {
    for (const char* name : {"zr_filter_short_1", "zr_filter_long_1"}) {
        const Layout layout = drawn_cell(name);
        int outputs = 0;
        for (const auto& pin : layout.pins) {
            if (pin.supply) continue;
            CHECK_EQ(pin.output, pin.net == "X");
            if (pin.output) ++outputs;
        }
        CHECK_EQ(outputs, 1);
    }
}

// -----------------------------------------------------------------------------
// Majority of three, drive 2
// -----------------------------------------------------------------------------
// The stacks are those of zr_maj3_1, and the output inverter's second finger
// adds one column. Sixteen least steps, the Activ ends and half of Act.b at
// each side need 4.59 um, more than nine sites hold.
TEST_CASE("maj3_2 on ten sites, one more than maj3_1") {
    CHECK_EQ(drawn_cell("zr_maj3_2").width, drawn_cell("zr_maj3_1").width + zurad::tech::frame::site_width);
    const Template& frame = zurad::layout::single_row();
    const Coord least = 16 * frame.least_step(rule::Gat_a) + 2 * frame.activ_end + 2 * frame.side_margin;
    CHECK_EQ(least, Coord{4590});
    CHECK(least > 9 * zurad::tech::frame::site_width);
}

// The mb route along n_high takes that track from the VSS slots 2 and 6, and
// the one along p_low takes it from the VDD slot 6. Each tie holds 10 contacts.
TEST_CASE("maj3_2 contacts by net") {
    std::map<std::string, int> count;
    for (const auto& contact : drawn_cell("zr_maj3_2").contacts) ++count[contact.net];

    const std::map<std::string, int> expected = {
        {"A", 1}, {"B", 1}, {"C", 1}, {"X", 5}, {"mb", 11}, {"VSS", 4 + 10}, {"VDD", 8 + 10},
    };
    for (const auto& [net, number] : expected) CHECK_EQ(count[net], number);
    CHECK_EQ(count.size(), expected.size());
}

// X is the one slot between the two fingers in each row, 0.49 um long: the
// gate centres lie 0.255 um and 0.365 um from it, the second widened for the
// mb poly contact beside the X pin.
TEST_CASE("maj3_2 fingers share one X slot a row") {
    const Layout layout = drawn_cell("zr_maj3_2");
    const auto area = zurad::layout::diffusion_area_um2(layout);
    CHECK_NEAR(area.at("X"), 0.49 * (0.72 + 1.12), 1e-9);
}

// The two mb gates are joined on the gap track, and the X pin runs over the
// join between them.
TEST_CASE("maj3_2 mb fingers joined under the X pin") {
    const Layout layout = drawn_cell("zr_maj3_2");
    const Coord gap = zurad::layout::single_row().track("gap");
    const PinShape* pin = nullptr;
    for (const auto& shape : layout.pins) {
        if (shape.net == "X") pin = &shape;
    }
    CHECK(pin != nullptr);

    const auto poly = layout.cell.boxes_on(layer::GatPoly);
    const bool joined = std::any_of(poly.begin(), poly.end(), [&](const Box& box) {
        return box.y0 < gap && gap < box.y1 && box.height() == rule::Gat_a && box.x0 < pin->box.x0 &&
               pin->box.x1 < box.x1;
    });
    CHECK(joined);
    CHECK(pin->box.y0 < gap && gap < pin->box.y1);
}

// -----------------------------------------------------------------------------
// Double-height fill
// -----------------------------------------------------------------------------
namespace {

std::vector<Box> ties_at(const Layout& layout, Coord rail) {
    std::vector<Box> ties;
    for (const auto& box : layout.cell.boxes_on(layer::Activ)) {
        if (box.y0 < rail && rail < box.y1) ties.push_back(box);
    }
    return ties;
}

}  // namespace

TEST_CASE("fill on one double-height site") {
    const Layout layout = drawn_cell("zr_fill_dh_1");
    CHECK_EQ(layout.width, Coord{480});
    CHECK_EQ(layout.height, Coord{7560});
    CHECK_EQ(layout.site.name, std::string("zr_dh_site"));
    CHECK_EQ(layout.frame, std::string("double_row"));
    CHECK(layout.diffusion.empty());
    CHECK(layout.cell.boxes_on(layer::GatPoly).empty());
    CHECK(gates_across_rows(layout).empty());
}

// p+ ties under both VSS rails and an n+ tie under the middle VDD rail, each
// across the whole cell with one contact: 0.48 um by 0.30 um is 0.144 um2,
// over the 0.122 um2 of Act.d.
TEST_CASE("fill ties on every rail") {
    const Layout layout = drawn_cell("zr_fill_dh_1");
    for (Coord rail : {Coord{0}, Coord{3780}, Coord{7560}}) {
        const auto ties = ties_at(layout, rail);
        CHECK_EQ(ties.size(), std::size_t{1});
        CHECK_EQ(ties.front().x0, Coord{0});
        CHECK_EQ(ties.front().x1, layout.width);
        CHECK(zurad::geom::union_area_nm2({ties.front()}) >= zurad::tech::Act_d_nm2);
    }
    CHECK_EQ(layout.cell.boxes_on(layer::Activ).size(), std::size_t{3});

    std::map<std::string, int> count;
    for (const auto& contact : layout.contacts) ++count[contact.net];
    CHECK_EQ(count["VSS"], 2);
    CHECK_EQ(count["VDD"], 1);
    CHECK_EQ(count.size(), std::size_t{2});

    // pSD over the VSS ties only, NWell over the VDD tie
    const auto implant = layout.cell.boxes_on(layer::pSD);
    const auto over = [&](const std::vector<Box>& boxes, const Box& tie) {
        return std::any_of(boxes.begin(), boxes.end(), [&](const Box& box) {
            return box.x0 <= tie.x0 && tie.x1 <= box.x1 && box.y0 <= tie.y0 && tie.y1 <= box.y1;
        });
    };
    CHECK(over(implant, ties_at(layout, 0).front()));
    CHECK(over(implant, ties_at(layout, 7560).front()));
    CHECK(!over(implant, ties_at(layout, 3780).front()));
    CHECK(over(layout.cell.boxes_on(layer::NWell), ties_at(layout, 3780).front()));
}

TEST_CASE("fill pins are the rails alone") {
    const Layout layout = drawn_cell("zr_fill_dh_1");
    std::map<std::string, int> rails;
    for (const auto& pin : layout.pins) {
        CHECK(pin.supply);
        ++rails[pin.net];
    }
    CHECK_EQ(rails["VSS"], 2);
    CHECK_EQ(rails["VDD"], 1);
    CHECK_EQ(rails.size(), std::size_t{2});
}

// The one-site tie must meet Act.d: a least area just over 0.144 um2 refuses
// the fill, because a tie at the cell side cannot be left out.
TEST_CASE("fill tie just under and at Act.d") {
    const auto& entry = zurad::cells::find("zr_fill_dh_1");
    const auto schematic = zurad::cells::schematic_of(entry, ZURAD_SOURCE_DIR "/cells");
    Template frame = zurad::layout::double_row();
    frame.tie_least_area_nm2 = 144000.0;
    CHECK_EQ(zurad::layout::build(entry.plan(), frame, schematic).width, Coord{480});
    frame.tie_least_area_nm2 = 144001.0;
    CHECK_THROWS_WITH(zurad::layout::build(entry.plan(), frame, schematic), "tie at the cell side too short to abut");
}

TEST_CASE("fill schematic with a device is refused") {
    const auto schematic = zurad::spice::parse_subcircuit(
        ".subckt zr_fill_dh_1 VDD VSS\nXMN1 VSS VSS VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1\n.ends zr_fill_dh_1\n",
        "zr_fill_dh_1", "tests/cases/zr_fill_dh_1.spice");
    CHECK_THROWS_WITH(zurad::layout::build(zurad::cells::fill_dh_1(), schematic), "no device rows, but");
}

// -----------------------------------------------------------------------------
// D2RA XOR-XNOR2 as drawn
// -----------------------------------------------------------------------------
namespace {

Layout xorxnor() { return drawn_cell("zr_d2ra_xorxnor2_1"); }

// GatPoly as wide as a gate, pads and joins left out
std::vector<Box> gate_lines(const Layout& layout) {
    std::vector<Box> lines;
    for (const auto& poly : layout.cell.boxes_on(layer::GatPoly)) {
        if (poly.width() == rule::Gat_a) lines.push_back(poly);
    }
    std::sort(lines.begin(), lines.end(), [](const Box& a, const Box& b) { return a.x0 < b.x0; });
    return lines;
}

}  // namespace

TEST_CASE("xor-xnor2 on six sites, 16 transistors") {
    const Layout layout = xorxnor();
    CHECK_EQ(layout.width, Coord{6 * zurad::tech::frame::site_width});
    CHECK_EQ(layout.height, Coord{7560});
    CHECK_EQ(layout.site.name, std::string("zr_dh_site"));
    CHECK_EQ(layout.frame, std::string("double_row"));

    const auto gates = gates_across_rows(layout);
    for (const auto& poly : gates) CHECK_EQ(poly.width(), rule::Gat_a);
    CHECK_EQ(gates.size(), std::size_t{16});
}

// Every input is one poly line from the lower NMOS row to the upper one, at
// the least step from its neighbours, and needs no join. The middle tie keeps
// only its two pieces at the cell sides.
TEST_CASE("xor-xnor2 inputs cross the middle rail in their own columns") {
    const Layout layout = xorxnor();
    const Template& frame = zurad::layout::double_row();
    const auto lines = gate_lines(layout);
    CHECK_EQ(lines.size(), std::size_t{4});
    for (std::size_t index = 0; index < lines.size(); ++index) {
        CHECK(lines[index].y0 < frame.nmos.low);
        CHECK(lines[index].y1 > layout.height - frame.nmos.low);
        if (index > 0) CHECK_EQ(lines[index].x0 - lines[index - 1].x0, 2 * frame.least_step(rule::Gat_a));
    }
    CHECK_EQ(layout.cell.boxes_on(layer::GatPoly).size(), std::size_t{4 + 4});

    const auto pieces = middle_ties(layout);
    CHECK_EQ(pieces.size(), std::size_t{2});
    CHECK_EQ(pieces.front().x0, Coord{0});
    CHECK_EQ(pieces.back().x1, layout.width);
}

// nz_ac lies on the two end slots of the upper NMOS row and is joined over
// the row in Metal1; the series nodes ny_ad, ny_bc and nz_bd stay bare. The
// outer ties give VSS 6 contacts a rail and the middle tie VDD 2.
TEST_CASE("xor-xnor2 contacts by net") {
    std::map<std::string, int> count;
    for (const auto& contact : xorxnor().contacts) ++count[contact.net];

    const std::map<std::string, int> expected = {
        {"A", 1},      {"B", 1},      {"C", 1},      {"D", 1},       {"Y", 6},       {"Z", 7},
        {"nz_ac", 4},  {"py_mid", 9}, {"pz_mid", 4}, {"VDD", 3 + 2}, {"VSS", 2 + 12},
    };
    for (const auto& [net, number] : expected) CHECK_EQ(count[net], number);
    CHECK_EQ(count.size(), expected.size());
    for (const char* bare : {"ny_ad", "ny_bc", "nz_bd"}) CHECK_EQ(count.count(bare), std::size_t{0});

    const Layout layout = xorxnor();
    std::vector<Coord> centres;
    for (const auto& contact : layout.contacts) {
        if (contact.net == "nz_ac") centres.push_back((contact.box.x0 + contact.box.x1) / 2);
    }
    const auto [left, right] = std::minmax_element(centres.begin(), centres.end());
    CHECK(*left < gate_lines(layout).front().x0);
    CHECK(*right > gate_lines(layout).back().x1);
}

// each input drives one NMOS and one PMOS gate in each half
TEST_CASE("xor-xnor2 gate area equal for every input") {
    const Layout layout = xorxnor();
    const double pair = (0.72 + 1.12) * 0.13;
    CHECK_EQ(layout.gate_area_um2.size(), std::size_t{4});
    for (const char* input : {"A", "B", "C", "D"}) CHECK_NEAR(layout.gate_area_um2.at(input), 2 * pair, 1e-9);
}

TEST_CASE("xor-xnor2 pins on their nets") {
    std::map<std::string, int> signal;
    for (const auto& pin : xorxnor().pins) {
        if (!pin.supply) ++signal[pin.net];
        CHECK_EQ(pin.output, pin.net == "Y" || pin.net == "Z");
    }
    CHECK_EQ(signal.size(), std::size_t{6});
    for (const auto& [net, number] : signal) CHECK_EQ(number, 1);
}
