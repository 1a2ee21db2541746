// =============================================================================
// inv3.cpp : triple-parallel inverter, single height, drive 1
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::JoinLevel;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// The three fingers share their slots. Y joins slots 1 and 3 along n_high and
// p_low, which keeps the contacts of the middle supply slot off those tracks,
// and crosses the gap only on slot 3. The A pin and the poly join beneath it
// on the gap track then stay clear of Y, and every step is the least step.
//
//   column   G0  G1  G2
//   gate     A   A   A
//   slots    VSS, Y, VSS, Y   (PMOS: VDD, Y, VDD, Y)
Plan inv3_1() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_inv3_1";
    plan.frame = layout::TemplateName::single_row;
    plan.sites = 5;
    plan.rows = {
        {row, Polarity::n, "~XMN1  XMN2  ~XMN3"},
        {row, Polarity::p, "~XMP1  XMP2  ~XMP3"},
    };
    // pushed rather than assigned: g++ 12 warns of a false array bound on a
    // one-element initializer list
    plan.joins.push_back({row, gate(0), gate(2), JoinLevel::inner});
    plan.routes = {
        {row, "VSS", {{slot(0), "vss"}, {slot(0), "n_low"}}},
        {row, "VSS", {{slot(2), "vss"}, {slot(2), "n_low"}}},
        {row, "VDD", {{slot(0), "p_mid"}, {slot(0), "vdd"}}},
        {row, "VDD", {{slot(2), "p_mid"}, {slot(2), "vdd"}}},
        {row, "Y",   {{slot(1), "n_high"}, {slot(3), "n_high"}}},
        {row, "Y",   {{slot(1), "p_low"}, {slot(3), "p_low"}}},
    };
    plan.pins = {
        {row, "A", {{gate(0), "gap"}, {gate(1), "gap"}}},
        {row, "Y", {{slot(3), "n_high"}, {slot(3), "p_low"}}},
    };
    return plan;
}

}  // namespace zurad::cells
