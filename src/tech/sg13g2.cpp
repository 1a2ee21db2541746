// =============================================================================
// sg13g2.cpp : SG13G2 rule table
// =============================================================================
#include "tech/sg13g2.hpp"

namespace zurad::tech {

const std::vector<Rule>& rules() {
    static const std::vector<Rule> table = {
        {"Act.a", rule::Act_a, "Activ width"},
        {"Act.b", rule::Act_b, "Activ space"},
        {"Act.c", rule::Act_c, "Activ extension over gate"},
        {"Gat.a", rule::Gat_a, "GatPoly width"},
        {"Gat.b", rule::Gat_b, "GatPoly space"},
        {"Gat.c", rule::Gat_c, "GatPoly end cap over Activ"},
        {"Gat.d", rule::Gat_d, "GatPoly space to Activ"},
        {"Cnt.a", rule::Cnt_a, "Cont size"},
        {"Cnt.b", rule::Cnt_b, "Cont space"},
        {"Cnt.c", rule::Cnt_c, "Activ enclosure of Cont"},
        {"Cnt.d", rule::Cnt_d, "GatPoly enclosure of Cont"},
        {"Cnt.e", rule::Cnt_e, "Cont on GatPoly space to Activ"},
        {"Cnt.f", rule::Cnt_f, "Cont on Activ space to GatPoly"},
        {"M1.a", rule::M1_a, "Metal1 width"},
        {"M1.b", rule::M1_b, "Metal1 space"},
        {"M1.c1", rule::M1_c1, "Metal1 end cap enclosure of Cont"},
        {"NW.c", rule::NW_c, "NWell enclosure of P+Activ"},
        {"NW.d", rule::NW_d, "NWell space to N+Activ"},
        {"pSD.c", rule::pSD_c, "pSD enclosure of P+Activ in NWell"},
        {"pSD.d1", rule::pSD_d1, "pSD space to N+Activ in NWell"},
        {"pSD.i", rule::pSD_i, "pSD enclosure of PFET gate"},
        {"pSD.j", rule::pSD_j, "pSD space to NFET gate"},
        {"V1.a", rule::V1_a, "Via1 size"},
        {"V1.c1", rule::V1_c1, "Metal1 end cap enclosure of Via1"},
    };
    return table;
}

}  // namespace zurad::tech
