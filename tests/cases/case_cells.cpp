// =============================================================================
// case_cells.cpp : test plans that are not library cells
// =============================================================================
#include "case_cells.hpp"

namespace zurad::cases {

using layout::CutPlace;
using layout::gate;
using layout::Half;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// -----------------------------------------------------------------------------
// Inverter on CoreSite
// -----------------------------------------------------------------------------
Plan inv_1() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_case_inv_1";
    plan.frame = layout::TemplateName::single_row;
    plan.sites = 3;
    plan.rows = {
        {row, Polarity::n, "~XMN"},
        {row, Polarity::p, "~XMP"},
    };
    plan.routes = {
        {row, "VSS", {{slot(0), "vss"}, {slot(0), "n_high"}}},
        {row, "VDD", {{slot(0), "p_low"}, {slot(0), "vdd"}}},
        {row, "Y",   {{slot(1), "n_high"}, {slot(1), "p_mid"}}},
    };
    plan.pins = {
        {row, "A", {{gate(0), "n_high"}, {gate(0), "gap"}}},
        {row, "Y", {{slot(1), "p_mid"}, {slot(1), "p_high"}}},
    };
    return plan;
}

// -----------------------------------------------------------------------------
// Transmission gate on a cut column, double row
// -----------------------------------------------------------------------------
//   column   G0    G1   G2              G3   G4
//   NMOS     XMI1N  .   XMTN (E)         .   XMI2N
//   PMOS     XMI1P  .   XMTP (EN)        .   XMI2P
Plan cut_poly_1() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_case_cut_poly_1";
    plan.frame = layout::TemplateName::double_row;
    plan.sites = 9;
    plan.rows = {
        {row, Polarity::n, "~XMI1N  .  ~XMTN  .  ~XMI2N"},
        {row, Polarity::p, "~XMI1P  .  ~XMTP  .  ~XMI2P"},
    };
    // pushed rather than assigned: g++ 12 warns of a false array bound on a
    // one-element initializer list here
    plan.cuts.push_back({gate(2), CutPlace::lower});
    plan.routes = {
        {row, "VSS", {{slot(0), "vss"}, {slot(0), "n_high"}}},
        {row, "VDD", {{slot(0), "p_low"}, {slot(0), "vdd"}}},
        {row, "A",   {{slot(1), "n_high"}, {slot(1), "p_low"}}},
        {row, "A",   {{slot(1), "n_low"}, {slot(2), "n_low"}}},
        {row, "A",   {{slot(1), "p_high"}, {slot(2), "p_high"}}},
        {row, "Y",   {{slot(3), "n_low"}, {slot(3), "p_mid"}}},
        {row, "Y",   {{slot(3), "gap"}, {gate(4), "gap"}}},
        {row, "VSS", {{slot(4), "vss"}, {slot(4), "n_high"}}},
        {row, "VDD", {{slot(4), "p_low"}, {slot(4), "vdd"}}},
    };
    plan.pins = {
        {row, "IN", {{gate(0), "n_high"}, {gate(0), "gap"}}},
        {row, "E",  {{gate(2), "n_low"}, {gate(2), "gap_low"}}},
        {row, "EN", {{gate(2), "gap_high"}, {gate(2), "p_mid"}}},
        {row, "Z",  {{slot(5), "n_high"}, {slot(5), "p_low"}}},
    };
    return plan;
}

const std::vector<cells::Entry>& library() {
    static const std::vector<cells::Entry> entries = {
        {"zr_case_inv_1", inv_1, false, {{"Y", "!A"}}, false, ""},
        {"zr_case_cut_poly_1", cut_poly_1, false, {}, false, ""},
    };
    return entries;
}

}  // namespace zurad::cases
