// =============================================================================
// d2ra_andnand2.cpp : D2RA AND-NAND2, double height, drive 1
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::JoinLevel;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// Gate nets by column; G1 has no Y gate and G3 no Z gate, so the diffusion
// runs on past them. G2, G4, G5 and G6 cross the middle rail.
//
//   column   G0  G1  G2  G3  G4  G5  G6
//   Y        A   -   C   C   A   D   B
//   Z        -   D   C   -   A   D   B
Plan d2ra_andnand2_1() {
    constexpr Half Y = Half::lower;
    constexpr Half Z = Half::upper;

    Plan plan;
    plan.name = "zr_d2ra_andnand2_1";
    plan.frame = layout::TemplateName::double_row;
    plan.sites = 10;
    plan.rows = {
        {Y, Polarity::n, "~XMYN5  -       XMYN6   ~XMYN2  ~XMYN1  XMYN3   XMYN4"},
        {Y, Polarity::p, "~XMYP1  -       XMYP2   XMYP5   XMYP6   ~XMYP4  XMYP3"},
        {Z, Polarity::n, ".       ~XMZN3  XMZN2   -       ~XMZN5  ~XMZN4  XMZN1"},
        {Z, Polarity::p, ".       ~XMZP5  ~XMZP4  -       ~XMZP1  XMZP2   XMZP3"},
    };
    plan.joins = {
        {Y, gate(0), gate(4), JoinLevel::outer},
        {Y, gate(2), gate(3), JoinLevel::inner},
        {Z, gate(1), gate(5), JoinLevel::outer},
    };

    // ---- Y half --------------------------------------------------------------
    plan.routes = {
        {Y, "VSS",    {{slot(0), "vss"}, {slot(0), "n_high"}}},
        {Y, "VSS",    {{slot(3), "vss"}, {slot(3), "n_low"}}},
        {Y, "ny_or",  {{gate(1), "n_high"}, {slot(4), "n_high"}, {slot(4), "n_low"}, {slot(7), "n_low"}}},
        {Y, "Y",      {{slot(5), "n_high"}, {slot(5), "gap"}}},
        {Y, "Y",      {{gate(1), "gap"}, {gate(1), "p_low"}}},
        {Y, "py_mid", {{slot(0), "p_high"}, {slot(3), "p_high"}, {slot(3), "p_low"}, {slot(6), "p_low"}}},
        {Y, "VDD",    {{slot(5), "p_mid"}, {slot(5), "vdd"}}},
        {Y, "VDD",    {{slot(7), "p_low"}, {slot(7), "vdd"}}},
    };

    // ---- Z half --------------------------------------------------------------
    const std::vector<layout::Route> upper = {
        {Z, "VSS",    {{slot(1), "vss"}, {slot(1), "n_high"}}},
        {Z, "VSS",    {{gate(3), "vss"}, {gate(3), "n_low"}}},
        {Z, "nz_cd",  {{slot(2), "n_high"}, {slot(4), "n_high"}, {slot(4), "n_low"}, {slot(7), "n_low"}}},
        {Z, "Z",      {{slot(6), "n_high"}, {slot(6), "gap"}}},
        {Z, "Z",      {{slot(5), "gap"}, {slot(5), "p_low"}}},
        {Z, "pz_mid", {{gate(3), "p_low"}, {gate(3), "p_high"}, {slot(6), "p_high"}, {slot(6), "p_low"}}},
        {Z, "VDD",    {{slot(1), "p_low"}, {slot(1), "vdd"}}},
        {Z, "VDD",    {{slot(7), "p_low"}, {slot(7), "vdd"}}},
    };
    plan.routes.insert(plan.routes.end(), upper.begin(), upper.end());

    // ---- pins ----------------------------------------------------------------
    plan.pins = {
        {Y, "A", {{gate(0), "n_high"}, {gate(0), "gap"}}},
        {Y, "D", {{gate(5), "n_high"}, {gate(5), "gap"}}},
        {Y, "B", {{gate(6), "n_high"}, {gate(6), "gap"}}},
        {Z, "C", {{gate(2), "gap"}, {gate(2), "p_low"}}},
        {Y, "Y", {{gate(1), "gap"}, {slot(5), "gap"}}},
        {Z, "Z", {{slot(5), "gap"}, {slot(6), "gap"}}},
    };
    return plan;
}

}  // namespace zurad::cells
