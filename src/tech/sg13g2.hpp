// =============================================================================
// sg13g2.hpp : SG13G2 layers, layout rules and the kit's cell frame
// =============================================================================
#pragma once

#include "geom/geom.hpp"

namespace zurad::tech {

using geom::Coord;
using geom::Layer;

// -----------------------------------------------------------------------------
// Layers (the kit's layer map, sg13g2.map)
// -----------------------------------------------------------------------------
namespace layer {
constexpr Layer Activ{1, 0};
constexpr Layer GatPoly{5, 0};
constexpr Layer Cont{6, 0};
constexpr Layer Metal1{8, 0};
constexpr Layer Metal1Pin{8, 2};
constexpr Layer Metal1Text{8, 25};
constexpr Layer pSD{14, 0};
constexpr Layer NWell{31, 0};
constexpr Layer prBoundary{189, 4};
}  // namespace layer

// -----------------------------------------------------------------------------
// Layout rules, in nm, named as in the SG13G2 layout rules document
// -----------------------------------------------------------------------------
namespace rule {
constexpr Coord grid   = 5;     // manufacturing grid
constexpr Coord Act_a  = 150;   // Activ width
constexpr Coord Act_b  = 210;   // Activ space
constexpr Coord Act_c  = 230;   // Activ extension over gate (drain/source)
constexpr Coord Gat_a  = 130;   // GatPoly width, 1.2 V channel length
constexpr Coord Gat_b  = 180;   // GatPoly space
constexpr Coord Gat_c  = 180;   // GatPoly end cap over Activ
constexpr Coord Gat_d  = 70;    // GatPoly space to Activ
constexpr Coord Cnt_a  = 160;   // Cont size
constexpr Coord Cnt_b  = 180;   // Cont space
constexpr Coord Cnt_c  = 70;    // Activ enclosure of Cont
constexpr Coord Cnt_d  = 70;    // GatPoly enclosure of Cont
constexpr Coord Cnt_e  = 140;   // Cont on GatPoly space to Activ
constexpr Coord Cnt_f  = 110;   // Cont on Activ space to GatPoly
constexpr Coord M1_a   = 160;   // Metal1 width
constexpr Coord M1_b   = 180;   // Metal1 space
constexpr Coord M1_c1  = 50;    // Metal1 end cap enclosure of Cont
constexpr Coord NW_c   = 310;   // NWell enclosure of P+Activ
constexpr Coord NW_d   = 310;   // NWell space to N+Activ
constexpr Coord NW_e   = 240;   // NWell enclosure of the NWell tie
constexpr Coord pSD_c  = 180;   // pSD enclosure of P+Activ in NWell
constexpr Coord pSD_c1 = 30;    // pSD enclosure of P+Activ in PWell
constexpr Coord pSD_d1 = 30;    // pSD space to N+Activ in NWell
constexpr Coord pSD_i  = 300;   // pSD enclosure of PFET gate
constexpr Coord pSD_j  = 300;   // pSD space to NFET gate
constexpr Coord V1_a   = 190;   // Via1 size
constexpr Coord V1_c   = 10;    // Metal1 enclosure of Via1
}  // namespace rule

// Act.d is an area: 0.122 um2
constexpr double Act_d_nm2 = 122000.0;

// -----------------------------------------------------------------------------
// Kit cell frame (sg13g2_stdcell), the numbers the kit's cells share
// -----------------------------------------------------------------------------
namespace frame {
constexpr Coord site_width      = 480;   // CoreSite
constexpr Coord row_height      = 3780;  // CoreSite
constexpr Coord rail_half       = 220;   // Metal1 rail, centred on the row edge
constexpr Coord tie_half        = 150;   // tie Activ, centred on the row edge
constexpr Coord tie_cont_pitch  = 480;   // tie contacts, one a site
constexpr Coord tie_cont_offset = 240;   // first tie contact centre from the cell side
constexpr Coord nwell_low       = 1750;  // NWell bottom, from the VSS row edge
constexpr Coord psd_side        = 70;    // pSD past the cell sides
}  // namespace frame

}  // namespace zurad::tech
