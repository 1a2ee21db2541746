// =============================================================================
// maj3.cpp : majority of three, single height, drives 1 and 2
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::JoinLevel;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// One diffusion line a row holds the three stacks and the output inverter.
// mb lies on slots 3 and 7 and reaches the inverter gate on G0 along n_high,
// so the VSS and VDD slots between keep their contacts off its tracks. B's two
// columns are joined below the NMOS row, A's and C's on the gap track.
//
//   column   G0  G1  G2  G3  G4  G5  G6
//   gate     mb  B   A   A   C   C   B
//   slots    X, VSS, na, mb, nb, VSS, nc, mb   (PMOS: pa, pb, pc)
Plan maj3_1() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_maj3_1";
    plan.frame = layout::TemplateName::single_row;
    plan.sites = 9;
    plan.rows = {
        {row, Polarity::n, "XMN7  ~XMN2  ~XMN1  XMN3  XMN4  ~XMN6  ~XMN5"},
        {row, Polarity::p, "XMP7  ~XMP2  ~XMP1  XMP3  XMP4  ~XMP6  ~XMP5"},
    };
    plan.joins = {
        {row, gate(1), gate(6), JoinLevel::outer},
        {row, gate(2), gate(3), JoinLevel::inner},
        {row, gate(4), gate(5), JoinLevel::inner},
    };
    plan.routes = {
        {row, "VSS", {{slot(1), "vss"}, {slot(1), "n_low"}}},
        {row, "VSS", {{slot(5), "vss"}, {slot(5), "n_low"}}},
        {row, "VDD", {{slot(1), "p_mid"}, {slot(1), "vdd"}}},
        {row, "VDD", {{slot(5), "p_mid"}, {slot(5), "vdd"}}},
        {row, "mb",  {{gate(0), "gap"}, {gate(0), "n_high"}, {slot(7), "n_high"}}},
        {row, "mb",  {{slot(3), "n_high"}, {slot(3), "p_low"}, {slot(7), "p_low"}}},
    };
    plan.pins = {
        {row, "B", {{gate(1), "gap"}, {slot(2), "gap"}}},
        {row, "A", {{gate(3), "gap"}, {slot(4), "gap"}}},
        {row, "C", {{gate(5), "gap"}, {slot(6), "gap"}}},
        {row, "X", {{slot(0), "n_low"}, {slot(0), "p_high"}}},
    };
    return plan;
}

// The two output fingers share X on slot 1 and put VSS and VDD at the cell
// side and on slot 2, where the stacks begin, so the row stays one unbroken
// diffusion line. mb reaches the right finger's gate along n_high and the
// left one through a poly join on the gap track, under the X pin.
//
//   column   G0  G1  G2  G3  G4  G5  G6  G7
//   gate     mb  mb  B   A   A   C   C   B
//   slots    VSS, X, VSS, na, mb, nb, VSS, nc, mb   (PMOS: VDD, X, VDD, pa, pb, pc)
Plan maj3_2() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_maj3_2";
    plan.frame = layout::TemplateName::single_row;
    plan.sites = 10;
    plan.rows = {
        {row, Polarity::n, "~XMN7  XMN7  ~XMN2  ~XMN1  XMN3  XMN4  ~XMN6  ~XMN5"},
        {row, Polarity::p, "~XMP7  XMP7  ~XMP2  ~XMP1  XMP3  XMP4  ~XMP6  ~XMP5"},
    };
    plan.joins = {
        {row, gate(0), gate(1), JoinLevel::inner},
        {row, gate(2), gate(7), JoinLevel::outer},
        {row, gate(3), gate(4), JoinLevel::inner},
        {row, gate(5), gate(6), JoinLevel::inner},
    };
    plan.routes = {
        {row, "VSS", {{slot(0), "vss"}, {slot(0), "n_low"}}},
        {row, "VSS", {{slot(2), "vss"}, {slot(2), "n_low"}}},
        {row, "VSS", {{slot(6), "vss"}, {slot(6), "n_low"}}},
        {row, "VDD", {{slot(0), "p_mid"}, {slot(0), "vdd"}}},
        {row, "VDD", {{slot(2), "p_mid"}, {slot(2), "vdd"}}},
        {row, "VDD", {{slot(6), "p_mid"}, {slot(6), "vdd"}}},
        {row, "mb",  {{gate(1), "gap"}, {gate(1), "n_high"}, {slot(8), "n_high"}}},
        {row, "mb",  {{slot(4), "n_high"}, {slot(4), "p_low"}, {slot(8), "p_low"}}},
    };
    plan.pins = {
        {row, "B", {{gate(2), "gap"}, {slot(3), "gap"}}},
        {row, "A", {{gate(4), "gap"}, {slot(5), "gap"}}},
        {row, "C", {{gate(6), "gap"}, {slot(7), "gap"}}},
        {row, "X", {{slot(1), "n_low"}, {slot(1), "p_high"}}},
    };
    return plan;
}

}  // namespace zurad::cells
