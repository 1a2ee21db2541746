// =============================================================================
// engine.cpp : cell plans turned into SG13G2 layout
// =============================================================================
#include "layout/engine.hpp"

#include <algorithm>

#include "layout/builder.hpp"

namespace zurad::layout {

// -----------------------------------------------------------------------------
// Half spacing
// -----------------------------------------------------------------------------
Spacing Layout::half_spacing() const {
    auto pick = [&](Half half, bool any, Polarity polarity) {
        std::vector<Box> boxes;
        for (const auto& piece : diffusion) {
            if (piece.half == half && (any || piece.polarity == polarity)) boxes.push_back(piece.box);
        }
        return boxes;
    };
    Spacing spacing;
    spacing.halves_nm = geom::least_spacing(pick(Half::lower, true, Polarity::n), pick(Half::upper, true, Polarity::n));
    spacing.opposite_polarity_nm =
        std::min(geom::least_spacing(pick(Half::lower, false, Polarity::n), pick(Half::upper, false, Polarity::p)),
                 geom::least_spacing(pick(Half::lower, false, Polarity::p), pick(Half::upper, false, Polarity::n)));
    return spacing;
}

Layout build(const Plan& plan, const Template& frame, const spice::Subcircuit& schematic) {
    return detail::Builder(plan, frame, schematic).run();
}

Layout build(const Plan& plan, const spice::Subcircuit& schematic) {
    return build(plan, template_named(plan.frame), schematic);
}

}  // namespace zurad::layout
