// =============================================================================
// test_refusals.cpp : faulty plans refused, legal neighbours built
// =============================================================================
#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder as a string literal"
#endif

#include "check.hpp"

#include <algorithm>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "layout/engine.hpp"
#include "spice/netlist.hpp"
#include "tech/sg13g2.hpp"

using zurad::geom::Coord;
using zurad::layout::CutPlace;
using zurad::layout::gate;
using zurad::layout::Half;
using zurad::layout::JoinLevel;
using zurad::layout::Plan;
using zurad::layout::PlanError;
using zurad::layout::Polarity;
using zurad::layout::slot;
using zurad::layout::Template;
using zurad::spice::Subcircuit;

namespace {

constexpr Half lower = Half::lower;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------
Subcircuit schematic(const std::string& cell, const std::string& ports, const std::string& devices) {
    return zurad::spice::parse_subcircuit(".subckt " + cell + " " + ports + "\n" + devices + ".ends " + cell + "\n",
                                          cell, "cells/" + cell + ".spice");
}

// empty when the plan builds
std::string refusal(const Plan& plan, const Subcircuit& cell) {
    try {
        zurad::layout::build(plan, cell);
    } catch (const PlanError& error) {
        return error.what();
    }
    return "";
}

bool refused(const std::string& message, const Plan& plan) { return message.rfind(plan.name + ": ", 0) == 0; }

bool has(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

// -----------------------------------------------------------------------------
// Inverter
// -----------------------------------------------------------------------------
Subcircuit inverter(const std::string& nmos_width = "0.72u") {
    return schematic("zr_test_inv", "A Y VDD VSS",
                     "XN Y A VSS VSS sg13_lv_nmos w=" + nmos_width + " l=0.13u\n"
                     "XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n");
}

Plan inverter_plan() {
    Plan plan;
    plan.name = "zr_test_inv";
    plan.sites = 3;
    plan.rows = {
        {lower, Polarity::n, "XN"},
        {lower, Polarity::p, "XP"},
    };
    plan.routes = {
        {lower, "Y",   {{slot(0), "n_high"}, {slot(0), "p_low"}}},
        {lower, "VSS", {{slot(1), "vss"},    {slot(1), "n_high"}}},
        {lower, "VDD", {{slot(1), "p_low"},  {slot(1), "vdd"}}},
    };
    plan.pins = {
        {lower, "A", {{gate(0), "n_high"}, {gate(0), "gap"}}},
        {lower, "Y", {{slot(0), "p_low"},  {slot(0), "p_high"}}},
    };
    return plan;
}

// -----------------------------------------------------------------------------
// Inverter of two fingers
// -----------------------------------------------------------------------------
Subcircuit inverter_two_fingers() {
    return schematic("zr_test_inv2", "A Y VDD VSS",
                     "XN Y A VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=2\n"
                     "XP Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2\n");
}

Plan inverter_two_fingers_plan() {
    Plan plan;
    plan.name = "zr_test_inv2";
    plan.sites = 5;
    plan.rows = {
        {lower, Polarity::n, "~XN XN"},
        {lower, Polarity::p, "~XP XP"},
    };
    plan.joins = {{lower, gate(0), gate(1), JoinLevel::outer}};
    plan.routes = {
        {lower, "Y",   {{slot(1), "n_high"}, {slot(1), "p_low"}}},
        {lower, "VSS", {{slot(0), "vss"},    {slot(0), "n_high"}}},
        {lower, "VSS", {{slot(2), "vss"},    {slot(2), "n_high"}}},
        {lower, "VDD", {{slot(0), "p_low"},  {slot(0), "vdd"}}},
        {lower, "VDD", {{slot(2), "p_low"},  {slot(2), "vdd"}}},
    };
    plan.pins = {
        {lower, "A", {{gate(0), "n_high"}, {gate(0), "gap"}}},
        {lower, "Y", {{slot(1), "p_low"},  {slot(1), "p_high"}}},
    };
    return plan;
}

// -----------------------------------------------------------------------------
// NAND2
// -----------------------------------------------------------------------------
Subcircuit nand2(const std::string& second_nmos_width = "0.72u") {
    return schematic("zr_test_nand2", "A B Y VDD VSS",
                     "XN1 Y  A n1  VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                     "XN2 n1 B VSS VSS sg13_lv_nmos w=" + second_nmos_width + " l=0.13u\n"
                     "XP1 Y  A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                     "XP2 Y  B VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n");
}

Plan nand2_plan() {
    Plan plan;
    plan.name = "zr_test_nand2";
    plan.sites = 4;
    plan.rows = {
        {lower, Polarity::n, "XN1  XN2"},
        {lower, Polarity::p, "~XP1 XP2"},
    };
    plan.routes = {
        {lower, "Y",   {{slot(0), "n_high"}, {slot(0), "p_low"}, {slot(1), "p_low"}}},
        {lower, "VSS", {{slot(2), "vss"},    {slot(2), "n_high"}}},
        {lower, "VDD", {{slot(0), "p_mid"},  {slot(0), "vdd"}}},
        {lower, "VDD", {{slot(2), "p_low"},  {slot(2), "vdd"}}},
    };
    plan.pins = {
        {lower, "A", {{gate(0), "n_high"}, {gate(0), "gap"}}},
        {lower, "B", {{gate(1), "n_high"}, {gate(1), "gap"}}},
        {lower, "Y", {{slot(1), "p_low"},  {slot(1), "p_high"}}},
    };
    return plan;
}

// -----------------------------------------------------------------------------
// Transmission gate
// -----------------------------------------------------------------------------
// The rows are narrow so that poly contacts on gap_low and gap_high keep Cnt.e
// from Activ, which a cut column needs.
Subcircuit transmission_gate() {
    return schematic("zr_test_tgate", "A Y G GB VDD VSS",
                     "XN A G  Y VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                     "XP A GB Y VDD sg13_lv_pmos w=0.80u l=0.13u\n");
}

Plan transmission_gate_plan() {
    Plan plan;
    plan.name = "zr_test_tgate";
    plan.sites = 3;
    plan.rows = {
        {lower, Polarity::n, "XN"},
        {lower, Polarity::p, "XP"},
    };
    plan.routes = {
        {lower, "A", {{slot(0), "n_low"}, {slot(0), "p_mid"}}},
        {lower, "Y", {{slot(1), "n_low"}, {slot(1), "p_mid"}}},
    };
    plan.pins = {
        {lower, "G",  {{gate(0), "n_low"},    {gate(0), "gap_low"}}},
        {lower, "GB", {{gate(0), "gap_high"}, {gate(0), "p_low"}}},
        {lower, "A",  {{slot(0), "p_mid"},    {slot(0), "p_high"}}},
        {lower, "Y",  {{slot(1), "p_mid"},    {slot(1), "p_high"}}},
    };
    return plan;
}

// -----------------------------------------------------------------------------
// Library AND-NAND
// -----------------------------------------------------------------------------
const Subcircuit& andnand() {
    static const Subcircuit cell = zurad::spice::read_subcircuit(
        ZURAD_SOURCE_DIR "/cells/zr_d2ra_andnand2_1.spice", "zr_d2ra_andnand2_1");
    return cell;
}

}  // namespace

// -----------------------------------------------------------------------------
// Shared slots
// -----------------------------------------------------------------------------
TEST_CASE("refused: two devices disagree on a shared slot") {
    Plan plan = nand2_plan();
    plan.rows[0].columns = "XN1 ~XN2";
    const std::string message = refusal(plan, nand2());
    CHECK(refused(message, plan));
    CHECK(has(message, "XN1 (column 0) and XN2 (column 1)"));
    CHECK(has(message, "grid 2"));
}

TEST_CASE("builds: two devices agree on a shared slot") {
    CHECK_EQ(refusal(nand2_plan(), nand2()), std::string());
}

// -----------------------------------------------------------------------------
// Poly lines
// -----------------------------------------------------------------------------
TEST_CASE("refused: two gate nets on one unbroken poly line") {
    const Plan plan = transmission_gate_plan();
    const std::string message = refusal(plan, transmission_gate());
    CHECK(refused(message, plan));
    CHECK(has(message, "column 0"));
    CHECK(has(message, "XN and XP"));
    CHECK(has(message, "G and GB"));
}

TEST_CASE("builds: two gate nets on a cut poly line") {
    Plan plan = transmission_gate_plan();
    plan.cuts = {{gate(0), CutPlace::lower}};
    CHECK_EQ(refusal(plan, transmission_gate()), std::string());
}

// -----------------------------------------------------------------------------
// Poly joins
// -----------------------------------------------------------------------------
TEST_CASE("refused: poly join between gates of two nets") {
    Plan plan = nand2_plan();
    plan.joins = {{lower, gate(0), gate(1), JoinLevel::outer}};
    const std::string message = refusal(plan, nand2());
    CHECK(refused(message, plan));
    CHECK(has(message, "grid 1 to 3"));
    CHECK(has(message, "A and B"));
}

TEST_CASE("refused: inner poly join across a gate of another net") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.joins[0].level = JoinLevel::inner;
    const std::string message = refusal(plan, andnand());
    CHECK(refused(message, plan));
    CHECK(has(message, "gate poly of column 2 (XMYN6"));
    CHECK(has(message, "of net C"));
    CHECK(has(message, "poly join from grid 1 to 9"));
}

TEST_CASE("builds: poly join between two columns of one net") {
    Plan plan = inverter_two_fingers_plan();
    CHECK_EQ(refusal(plan, inverter_two_fingers()), std::string());

    plan.joins.clear();
    CHECK(has(refusal(plan, inverter_two_fingers()), "net A lies in 2 pieces"));
}

// -----------------------------------------------------------------------------
// Pins and ports
// -----------------------------------------------------------------------------
TEST_CASE("refused: pin on the gate column of another net") {
    Plan plan = nand2_plan();
    plan.pins[1].points = {{gate(0), "n_high"}, {gate(0), "gap"}};
    const std::string message = refusal(plan, nand2());
    CHECK(refused(message, plan));
    CHECK(has(message, "pin B meets column 0 of net A"));
    CHECK(has(message, "XN1"));
}

TEST_CASE("builds: pin on its own gate column") {
    CHECK_EQ(refusal(nand2_plan(), nand2()), std::string());
}

TEST_CASE("refused: schematic port without a pin") {
    Plan plan = inverter_plan();
    plan.pins.pop_back();
    const std::string message = refusal(plan, inverter());
    CHECK(refused(message, plan));
    CHECK(has(message, "port Y has no pin"));
}

TEST_CASE("builds: every schematic port pinned") {
    CHECK_EQ(refusal(inverter_plan(), inverter()), std::string());
}

// -----------------------------------------------------------------------------
// Net connectivity
// -----------------------------------------------------------------------------
TEST_CASE("refused: net in two diffusion pieces with no route") {
    Plan plan = zurad::cells::d2ra_andnand2_1();
    plan.routes.erase(std::remove_if(plan.routes.begin(), plan.routes.end(),
                                     [](const zurad::layout::Route& route) { return route.net == "nz_cd"; }),
                      plan.routes.end());
    const std::string message = refusal(plan, andnand());
    CHECK(refused(message, plan));
    CHECK(has(message, "net nz_cd lies in 2 pieces"));
    CHECK(has(message, "XMZN3"));
    CHECK(has(message, "XMZN1"));
}

TEST_CASE("builds: library AND-NAND with every route") {
    CHECK_EQ(refusal(zurad::cells::d2ra_andnand2_1(), andnand()), std::string());
}

// -----------------------------------------------------------------------------
// Devices
// -----------------------------------------------------------------------------
TEST_CASE("refused: device the schematic lacks") {
    Plan plan = inverter_plan();
    plan.rows[0].columns = "XNN";
    const std::string message = refusal(plan, inverter());
    CHECK(refused(message, plan));
    CHECK(has(message, "column 0 names XNN"));
}

TEST_CASE("builds: device the schematic holds") {
    CHECK_EQ(refusal(inverter_plan(), inverter()), std::string());
}

TEST_CASE("refused: NMOS 5 nm wider than its row") {
    CHECK_EQ(zurad::layout::single_row().nmos.width(), Coord{720});
    const Plan plan = inverter_plan();
    const std::string message = refusal(plan, inverter("0.725u"));
    CHECK(refused(message, plan));
    CHECK(has(message, "XN (column 0) is 725 nm wide"));
}

TEST_CASE("builds: NMOS as wide as its row") {
    CHECK_EQ(refusal(inverter_plan(), inverter("0.72u")), std::string());
}

TEST_CASE("refused: one column for a device of two fingers") {
    Plan plan = inverter_two_fingers_plan();
    plan.rows[0].columns = "XN .";
    plan.joins.clear();
    const std::string message = refusal(plan, inverter_two_fingers());
    CHECK(refused(message, plan));
    CHECK(has(message, "XN has ng=2"));
    CHECK(has(message, "gives it 1"));
}

TEST_CASE("builds: two columns for a device of two fingers") {
    CHECK_EQ(refusal(inverter_two_fingers_plan(), inverter_two_fingers()), std::string());
}

TEST_CASE("refused: device in a row of the other polarity") {
    Plan plan = inverter_plan();
    plan.rows[0].columns = "XP";
    plan.rows[1].columns = "XN";
    const std::string message = refusal(plan, inverter());
    CHECK(refused(message, plan));
    CHECK(has(message, "column 0: XP is a PMOS device"));
}

TEST_CASE("builds: devices in rows of their own polarity") {
    CHECK_EQ(refusal(inverter_plan(), inverter()), std::string());
}

// XN2 at 420 nm beside the 720 nm series slot of XN1 leaves a notch, so the
// step from that slot to XN2's gate grows from 255 to 150 + 70 + 65 = 285 nm
// (Activ past a contact, Gat.d, half the gate) and the NMOS row by 30 nm.
// XN2 and the VSS slot beyond it are drawn 420 nm wide.
TEST_CASE("builds: two widths in one diffusion piece, with a notch step") {
    const Template& frame = zurad::layout::single_row();
    auto nmos_extent = [](const zurad::layout::Layout& layout) {
        Coord low = 1000000;
        Coord high = -1000000;
        for (const auto& piece : layout.diffusion) {
            if (piece.polarity != Polarity::n) continue;
            low = std::min(low, piece.box.x0);
            high = std::max(high, piece.box.x1);
        }
        return high - low;
    };
    const auto even = zurad::layout::build(nand2_plan(), nand2("0.72u"));
    const auto notched = zurad::layout::build(nand2_plan(), nand2("0.42u"));
    const Coord notch_step = frame.activ_end + frame.poly_to_activ + frame.gate_length / 2;
    CHECK_EQ(notch_step, Coord{285});
    CHECK_EQ(nmos_extent(notched) - nmos_extent(even), notch_step - frame.least_step(frame.gate_length));

    std::size_t narrow = 0;
    for (const auto& piece : notched.diffusion) {
        if (piece.polarity == Polarity::n && piece.box.height() == 420) ++narrow;
    }
    CHECK_EQ(narrow, std::size_t{2});
}

TEST_CASE("builds: one width in one diffusion piece") {
    CHECK_EQ(refusal(nand2_plan(), nand2("0.72u")), std::string());
    const auto even = zurad::layout::build(nand2_plan(), nand2("0.72u"));
    CHECK_EQ(even.diffusion.size(), std::size_t{2});
}

// -----------------------------------------------------------------------------
// Cell edge and grid
// -----------------------------------------------------------------------------
TEST_CASE("refused: nand2 one site short") {
    Plan plan = nand2_plan();
    plan.sites = 3;
    const std::string message = refusal(plan, nand2());
    CHECK(refused(message, plan));
    CHECK(has(message, "XN1 (column 0)"));
    CHECK(has(message, "reaches past the cell edge of 3 sites"));
}

// Pin A runs beside the Y route on slot 0 and pin B beside the VSS stub on
// slot 2, so the outer steps are a pin beside a wire (105 + 180 + 80 nm) and
// the inner ones, where slot 1 is a bare series node, are the least step.
TEST_CASE("builds: nand2 on the sites its rows need") {
    const Template& frame = zurad::layout::single_row();
    const Coord pin_beside_wire = frame.pin_width / 2 + frame.metal_space + frame.wire_width / 2;
    const Coord span = 2 * pin_beside_wire + 2 * frame.least_step(frame.gate_length) + 2 * frame.activ_end +
                       2 * frame.side_margin;
    const Plan plan = nand2_plan();
    CHECK_EQ(Coord{plan.sites}, (span + frame.site.width - 1) / frame.site.width);
    CHECK_EQ(refusal(plan, nand2()), std::string());
}

TEST_CASE("refused: route and pin past the last slot") {
    Plan plan = nand2_plan();
    plan.routes[1].points = {{5, "vss"}, {5, "n_high"}};
    std::string message = refusal(plan, nand2());
    CHECK(refused(message, plan));
    CHECK(has(message, "route of VSS: grid 5"));

    plan = nand2_plan();
    plan.pins[1].points = {{5, "n_high"}, {5, "gap"}};
    message = refusal(plan, nand2());
    CHECK(refused(message, plan));
    CHECK(has(message, "pin B: grid 5"));
}

TEST_CASE("builds: route on the last slot") {
    const Plan plan = nand2_plan();
    CHECK_EQ(plan.routes[1].points[0].index, 4);
    CHECK_EQ(refusal(plan, nand2()), std::string());
}

// -----------------------------------------------------------------------------
// Rows and template
// -----------------------------------------------------------------------------
TEST_CASE("refused: upper half row on the single row template") {
    Plan plan = inverter_plan();
    plan.rows[1].half = Half::upper;
    const std::string message = refusal(plan, inverter());
    CHECK(refused(message, plan));
    CHECK(has(message, "row 1: template single_row has no upper half"));
}

TEST_CASE("builds: both rows in the lower half") {
    CHECK_EQ(refusal(inverter_plan(), inverter()), std::string());
}

TEST_CASE("refused: rows of different column counts") {
    Plan plan = inverter_plan();
    plan.rows[0].columns = "XN .";
    const std::string message = refusal(plan, inverter());
    CHECK(refused(message, plan));
    CHECK(has(message, "row 1 has 1 column"));
    CHECK(has(message, "row 0 has 2"));
}

TEST_CASE("builds: rows of one column count") {
    Plan plan = inverter_plan();
    plan.rows[0].columns = "XN .";
    plan.rows[1].columns = "XP .";
    CHECK_EQ(refusal(plan, inverter()), std::string());
}

// -----------------------------------------------------------------------------
// Schematic reader
// -----------------------------------------------------------------------------
TEST_CASE("refused: missing schematic file") {
    CHECK_THROWS(zurad::spice::read_subcircuit(ZURAD_SOURCE_DIR "/cells/zr_test_missing.spice", "zr_test_missing"));
}

TEST_CASE("reads: library schematic file") {
    CHECK_EQ(andnand().devices.size(), 22u);
}

TEST_CASE("refused: device line without its bulk") {
    CHECK_THROWS(schematic("zr_test_inv", "A Y VDD VSS", "XN Y A VSS sg13_lv_nmos w=0.72u l=0.13u\n"));
}

TEST_CASE("reads: device line with its bulk") {
    CHECK_EQ(schematic("zr_test_inv", "A Y VDD VSS", "XN Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n").devices.size(),
             1u);
}

// -----------------------------------------------------------------------------
// Poly join across a cut column
// -----------------------------------------------------------------------------
// An inner join of A runs across column 2, between the two cut ends of B, 25 nm
// from both. Nothing touches, but the join is under Gat.b from B. Below the
// NMOS row the same join keeps 190 nm from B and builds.
namespace {

Subcircuit crossing_cell() {
    return schematic("zr_test_cross", "A B W Y Z VDD VSS",
                     "XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                     "XP1 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u\n"
                     "XN2 Z B VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                     "XP2 Z B VDD VDD sg13_lv_pmos w=0.80u l=0.13u\n"
                     "XN3 W A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                     "XP3 W A VDD VDD sg13_lv_pmos w=0.80u l=0.13u\n");
}

Plan crossing_plan(JoinLevel level) {
    Plan plan;
    plan.name = "zr_test_cross";
    plan.sites = 9;
    plan.rows = {
        {lower, Polarity::n, "XN1 . XN2 . XN3"},
        {lower, Polarity::p, "XP1 . XP2 . XP3"},
    };
    plan.cuts = {{gate(2), CutPlace::lower}};
    plan.joins = {{lower, gate(0), gate(4), level}};
    plan.routes = {
        {lower, "B",   {{gate(2), "gap_low"}, {gate(2), "gap_high"}}},
        {lower, "Y",   {{slot(0), "n_low"},   {slot(0), "p_mid"}}},
        {lower, "Z",   {{slot(2), "n_low"},   {slot(2), "p_mid"}}},
        {lower, "W",   {{slot(4), "n_low"},   {slot(4), "p_mid"}}},
        {lower, "VSS", {{slot(1), "vss"},     {slot(1), "n_low"}}},
        {lower, "VSS", {{slot(3), "vss"},     {slot(3), "n_low"}}},
        {lower, "VSS", {{slot(5), "vss"},     {slot(5), "n_low"}}},
        {lower, "VDD", {{slot(1), "p_mid"},   {slot(1), "vdd"}}},
        {lower, "VDD", {{slot(3), "p_mid"},   {slot(3), "vdd"}}},
        {lower, "VDD", {{slot(5), "p_mid"},   {slot(5), "vdd"}}},
    };
    plan.pins = {
        {lower, "A", {{gate(0), "n_low"}, {gate(0), "gap"}}},
        {lower, "B", {{gate(2), "n_low"}, {gate(2), "gap_low"}}},
        {lower, "Y", {{slot(0), "p_mid"}, {slot(0), "p_high"}}},
        {lower, "Z", {{slot(2), "p_mid"}, {slot(2), "p_high"}}},
        {lower, "W", {{slot(4), "p_mid"}, {slot(4), "p_high"}}},
    };
    return plan;
}

}  // namespace

TEST_CASE("refused: inner poly join between the cut ends of another gate") {
    const std::string message = refusal(crossing_plan(JoinLevel::inner), crossing_cell());
    CHECK(refused(message, crossing_plan(JoinLevel::inner)));
    CHECK(has(message, "column 2"));
    CHECK(has(message, "net A"));
    CHECK(has(message, "net B"));
    CHECK(has(message, "Gat.b"));
}

TEST_CASE("builds: the same join below the NMOS row") {
    CHECK_EQ(refusal(crossing_plan(JoinLevel::outer), crossing_cell()), std::string());
}

// -----------------------------------------------------------------------------
// Gate length
// -----------------------------------------------------------------------------
namespace {

Subcircuit long_inverter(const std::string& nmos_length, const std::string& pmos_length) {
    return schematic("zr_test_inv", "A Y VDD VSS",
                     "XN Y A VSS VSS sg13_lv_nmos w=0.72u l=" + nmos_length + "\n"
                     "XP Y A VDD VDD sg13_lv_pmos w=1.12u l=" + pmos_length + "\n");
}

Coord drawn_gate_width(const Plan& plan, const Subcircuit& cell) {
    const auto layout = zurad::layout::build(plan, cell);
    Coord width = 0;
    for (const auto& poly : layout.cell.boxes_on(zurad::tech::layer::GatPoly)) {
        if (poly.height() > 2000) width = std::max(width, poly.width());
    }
    return width;
}

}  // namespace

TEST_CASE("refused: two lengths on one poly column") {
    Plan plan = inverter_plan();
    plan.sites = 4;
    const std::string message = refusal(plan, long_inverter("0.5u", "0.49u"));
    CHECK(refused(message, plan));
    CHECK(has(message, "XN and XP share column 0"));
    CHECK(has(message, "500 and 490"));
}

TEST_CASE("refused: gate shorter than the template draws") {
    const std::string message = refusal(inverter_plan(), long_inverter("0.12u", "0.12u"));
    CHECK(refused(message, inverter_plan()));
    CHECK(has(message, "XN (column 0) has l = 120 nm"));
}

TEST_CASE("refused: gate length off the 10 nm grid") {
    Plan plan = inverter_plan();
    plan.sites = 4;
    const std::string message = refusal(plan, long_inverter("0.135u", "0.135u"));
    CHECK(refused(message, plan));
    CHECK(has(message, "l = 135 nm"));
    CHECK_EQ(refusal(plan, long_inverter("0.14u", "0.14u")), std::string());
}

// Both steps of the inverter hold a pin beside a wire, 365 nm, up to a gate of
// 2 x (365 - 190) = 350 nm. A 1 um gate needs 690 nm steps (80 + 110 + 500),
// so the inverter grows from 1240 nm with margins to 1890, four sites.
TEST_CASE("builds: a long gate at its own length and steps") {
    Plan plan = inverter_plan();
    CHECK_EQ(drawn_gate_width(plan, long_inverter("0.13u", "0.13u")), Coord{130});
    CHECK_EQ(drawn_gate_width(plan, long_inverter("0.35u", "0.35u")), Coord{350});
    CHECK(has(refusal(plan, long_inverter("1u", "1u")), "reaches past the cell edge of 3 sites"));
    plan.sites = 4;
    CHECK_EQ(drawn_gate_width(plan, long_inverter("1u", "1u")), Coord{1000});
}

// -----------------------------------------------------------------------------
// Poly join on a long gate
// -----------------------------------------------------------------------------
// The join of A ends on column 1, a 300 nm gate, and must end flush with that
// gate's poly. Column 2 beside it holds a 130 nm gate of B, so an end taken
// from the wrong column falls 85 nm short inside the gate and still connects.
namespace {

Subcircuit long_join_cell() {
    return schematic("zr_test_long_join", "A B Y Z VDD VSS",
                     "XN  Y A VSS VSS sg13_lv_nmos w=1.44u l=0.3u ng=2\n"
                     "XP  Y A VDD VDD sg13_lv_pmos w=2.24u l=0.3u ng=2\n"
                     "XN2 Z B VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                     "XP2 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n");
}

Plan long_join_plan() {
    Plan plan = inverter_two_fingers_plan();
    plan.name = "zr_test_long_join";
    plan.sites = 7;
    plan.rows[0].columns += " ~XN2";
    plan.rows[1].columns += " ~XP2";
    plan.routes.push_back({lower, "Z", {{slot(3), "n_high"}, {slot(3), "p_low"}}});
    plan.pins.push_back({lower, "B", {{gate(2), "n_high"}, {gate(2), "gap"}}});
    plan.pins.push_back({lower, "Z", {{slot(3), "p_low"}, {slot(3), "p_high"}}});
    return plan;
}

}  // namespace

TEST_CASE("builds: a poly join ends at the length of its target gate") {
    const Template& frame = zurad::layout::single_row();
    const auto layout = zurad::layout::build(long_join_plan(), long_join_cell());

    std::vector<zurad::geom::Box> gates;
    std::vector<zurad::geom::Box> joins;
    for (const auto& poly : layout.cell.boxes_on(zurad::tech::layer::GatPoly)) {
        if (poly.height() > 2000) gates.push_back(poly);
        if (poly.y0 == frame.outer_join_low && poly.y1 == frame.outer_join_low + frame.gate_length) joins.push_back(poly);
    }
    std::sort(gates.begin(), gates.end(), [](const auto& a, const auto& b) { return a.x0 < b.x0; });
    CHECK_EQ(gates.size(), std::size_t{3});
    CHECK_EQ(joins.size(), std::size_t{1});
    CHECK_EQ(gates[1].width(), Coord{300});
    CHECK_EQ(gates[2].width(), Coord{130});

    const zurad::geom::Box& join = joins.front();
    CHECK_EQ(join.x0, gates[0].x0);
    CHECK_EQ(join.x1, gates[1].x1);
}

// -----------------------------------------------------------------------------
// Metal1 steps
// -----------------------------------------------------------------------------
// Pin A runs on gap from G0 to slot 1, and its poly contact's Metal1 on G0
// reaches 130 nm below gap. The VSS stub of slot 1 ends 130 nm above n_high.
// With gap moved so that the two are M1.b (180 nm) apart, the step from G0 to
// slot 1 is the least step; 5 nm closer, it widens to a pad stub beside a
// contact stub (80 + 180 + 80 nm).
namespace {

Coord step_beside_pad(Coord apart) {
    Template frame = zurad::layout::single_row();
    const Coord stub_top = frame.track("n_high") + frame.stub_half;
    for (auto& [name, place] : frame.tracks) {
        if (name == "gap") place = stub_top + apart + frame.stub_half;
    }
    Plan plan = inverter_plan();
    plan.sites = 4;
    plan.pins[0].points = {{gate(0), "gap"}, {slot(1), "gap"}};
    const auto layout = zurad::layout::build(plan, frame, inverter());

    Coord gate_x = 0;
    for (const auto& poly : layout.cell.boxes_on(zurad::tech::layer::GatPoly)) {
        if (poly.height() > 2000) gate_x = (poly.x0 + poly.x1) / 2;
    }
    Coord slot_x = 0;
    for (const auto& contact : layout.contacts) {
        if (contact.net == "VSS" && contact.box.y0 > 500) slot_x = (contact.box.x0 + contact.box.x1) / 2;
    }
    return slot_x - gate_x;
}

}  // namespace

TEST_CASE("builds: a pad M1.b above a contact stub keeps the least step") {
    const Template& frame = zurad::layout::single_row();
    CHECK_EQ(step_beside_pad(frame.metal_space), frame.least_step(frame.gate_length));
    CHECK_EQ(step_beside_pad(frame.metal_space - 5), frame.wire_width + frame.metal_space);
}
