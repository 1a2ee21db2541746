// =============================================================================
// d2ra_xorxnor2.cpp : D2RA XOR-XNOR2, double height, drive 1
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// One gate order, A D B C, serves both AOI22 halves, so every input is one
// unbroken poly line through all four rows and crosses the middle rail in its
// own column. The Z half's A-C stack takes the two end slots, and nz_ac is
// joined over the row in Metal1. A fifth column carrying A again would keep
// that stack adjacent but needs seven sites against these six.
//
// Each output takes the two end slots of one row and the middle slot of the
// other, so it rises straight from one row to the other, Y on slot 3 and Z on
// slot 1. That leaves A and D free to take their pins in the Y gap and B and
// C in the Z gap, and no step is widened.
//
//   column   G0  G1  G2  G3
//   gate     A   D   B   C
//   Y slots  NMOS Y, ny_ad, VSS, ny_bc, Y       PMOS py_mid, VDD, py_mid, Y, py_mid
//   Z slots  NMOS nz_ac, Z, nz_bd, VSS, nz_ac   PMOS Z, pz_mid, VDD, pz_mid, Z
Plan d2ra_xorxnor2_1() {
    constexpr Half Y = Half::lower;
    constexpr Half Z = Half::upper;

    Plan plan;
    plan.name = "zr_d2ra_xorxnor2_1";
    plan.frame = layout::TemplateName::double_row;
    plan.sites = 6;
    plan.rows = {
        {Y, Polarity::n, "XMYN1   XMYN2   ~XMYN4  ~XMYN3"},
        {Y, Polarity::p, "XMYP1   ~XMYP2  ~XMYP3  XMYP4"},
        {Z, Polarity::n, "~XMZN1  XMZN3   XMZN4   ~XMZN2"},
        {Z, Polarity::p, "XMZP1   XMZP4   ~XMZP3  ~XMZP2"},
    };

    // ---- Y half --------------------------------------------------------------
    plan.routes = {
        {Y, "Y",      {{slot(0), "n_high"}, {slot(4), "n_high"}}},
        {Y, "VSS",    {{slot(2), "vss"}, {slot(2), "n_low"}}},
        {Y, "py_mid", {{slot(0), "p_low"}, {slot(2), "p_low"}, {slot(2), "p_high"}, {slot(4), "p_high"}}},
        {Y, "VDD",    {{slot(1), "p_mid"}, {slot(1), "vdd"}}},
    };

    // ---- Z half --------------------------------------------------------------
    const std::vector<layout::Route> upper = {
        {Z, "nz_ac",  {{slot(0), "n_low"}, {slot(2), "n_low"}, {slot(2), "n_high"}, {slot(4), "n_high"}}},
        {Z, "VSS",    {{slot(3), "vss"}, {slot(3), "n_low"}}},
        {Z, "Z",      {{slot(0), "p_low"}, {slot(4), "p_low"}}},
        {Z, "pz_mid", {{slot(1), "p_mid"}, {slot(3), "p_mid"}}},
        {Z, "VDD",    {{slot(2), "p_high"}, {slot(2), "vdd"}}},
    };
    plan.routes.insert(plan.routes.end(), upper.begin(), upper.end());

    // ---- pins ----------------------------------------------------------------
    plan.pins = {
        {Y, "A", {{slot(0), "gap"}, {gate(0), "gap"}}},
        {Y, "D", {{gate(1), "gap"}, {slot(2), "gap"}}},
        {Z, "B", {{slot(2), "gap"}, {gate(2), "gap"}}},
        {Z, "C", {{gate(3), "gap"}, {slot(4), "gap"}}},
        {Y, "Y", {{slot(3), "n_high"}, {slot(3), "p_low"}}},
        {Z, "Z", {{slot(1), "n_high"}, {slot(1), "p_low"}}},
    };
    return plan;
}

}  // namespace zurad::cells
