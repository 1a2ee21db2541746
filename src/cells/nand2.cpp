// =============================================================================
// nand2.cpp : NAND2 of the TMR triplet, single height, drive 1
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// Y crosses the gap on the middle slot, between the two input pins, so the
// steps beside it are widened and the outer ones stay at the least step.
//
//   column   G0  G1
//   NMOS     B   A     VSS, n1 (bare), Y
//   PMOS     B   A     VDD, Y, VDD
Plan nand2_1() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_nand2_1";
    plan.frame = layout::TemplateName::single_row;
    plan.sites = 4;
    plan.rows = {
        {row, Polarity::n, "~XMNB  ~XMNA"},
        {row, Polarity::p, "~XMPB   XMPA"},
    };
    plan.routes = {
        {row, "VSS", {{slot(0), "vss"}, {slot(0), "n_high"}}},
        {row, "VDD", {{slot(0), "p_low"}, {slot(0), "vdd"}}},
        {row, "VDD", {{slot(2), "p_low"}, {slot(2), "vdd"}}},
        {row, "Y",   {{slot(2), "n_low"}, {slot(1), "n_low"}, {slot(1), "p_low"}}},
    };
    plan.pins = {
        {row, "B", {{slot(0), "gap"}, {gate(0), "gap"}}},
        {row, "A", {{gate(1), "gap"}, {slot(2), "gap"}}},
        {row, "Y", {{slot(1), "p_low"}, {slot(1), "p_high"}}},
    };
    return plan;
}

}  // namespace zurad::cells
