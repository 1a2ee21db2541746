// =============================================================================
// template.cpp : template numbers derived from the SG13G2 rules
// =============================================================================
#include "layout/template.hpp"

#include <algorithm>
#include <stdexcept>

#include "tech/sg13g2.hpp"

namespace zurad::layout {

namespace rule = tech::rule;
namespace kit = tech::frame;

namespace {

// Drive-1 device widths of the library. Every row is drawn at most this wide.
constexpr Coord kNmosWidth = 720;
constexpr Coord kPmosWidth = 1120;

void require(bool condition, const std::string& what) {
    if (!condition) throw std::logic_error("template rule not met: " + what);
}

// Contact tracks spread evenly between the end tracks of a row, as many as
// keep a contact stub clear of a foreign wire on the next track.
std::vector<Coord> spread(Coord first, Coord last, Coord least_gap) {
    const Coord span = last - first;
    const Coord steps = span / least_gap;
    std::vector<Coord> places;
    for (Coord step = 0; step <= steps; ++step) places.push_back(floor_to_grid(first + span * step / steps));
    return places;
}

void name_tracks(Template& frame, const std::string& prefix, const std::vector<Coord>& places) {
    std::vector<std::string> names;
    if (places.size() == 2) names = {"low", "high"};
    else if (places.size() == 3) names = {"low", "mid", "high"};
    else throw std::logic_error("template: " + std::to_string(places.size()) + " tracks in a " + prefix + " row");
    for (std::size_t index = 0; index < places.size(); ++index) {
        frame.tracks.emplace_back(prefix + "_" + names[index], places[index]);
    }
}

Template derive(const std::string& name, const Site& site, int halves) {
    Template frame;
    frame.name = name;
    frame.site = site;
    frame.halves = halves;
    frame.row_height = kit::row_height;

    // ---- shapes ----------------------------------------------------------------
    frame.gate_length   = rule::Gat_a;
    frame.contact_size  = rule::Cnt_a;
    frame.activ_end     = rule::Cnt_a / 2 + rule::Cnt_c;
    frame.side_margin   = ceil_to_grid(rule::Act_b / 2);
    frame.wire_width    = rule::M1_a;
    frame.pin_width     = rule::V1_a + 2 * rule::V1_c;
    frame.stub_half     = rule::Cnt_a / 2 + rule::M1_c1;
    frame.poly_pad_half = rule::Cnt_a / 2 + rule::Cnt_d;
    frame.contact_to_gate = rule::Cnt_a / 2 + rule::Cnt_f;
    frame.metal_space     = rule::M1_b;
    frame.poly_to_activ   = rule::Gat_d;
    frame.gate_end      = rule::Gat_c;
    frame.poly_space    = rule::Gat_b;
    frame.least_row_width = rule::Act_a;
    frame.tie_least_area_nm2 = tech::Act_d_nm2;
    frame.poly_contact_clearance = rule::Cnt_a / 2 + rule::Cnt_e;
    frame.rail_half = kit::rail_half;
    frame.tie_half = kit::tie_half;
    frame.tie_contact_pitch = kit::tie_cont_pitch;
    frame.tie_contact_offset = kit::tie_cont_offset;
    frame.psd_side = kit::psd_side;

    // ---- column steps ----------------------------------------------------------
    // The engine widens a step wherever Metal1 meets the next column or a
    // notch in the Activ lies beside the gate; these are the least steps.
    require(2 * frame.least_step(rule::Gat_a) - 2 * frame.poly_pad_half >= rule::Gat_b, "Gat.b between poly pads");
    require(frame.least_step(rule::Gat_a) - rule::Gat_a / 2 + frame.activ_end >= rule::Act_c, "Act.c at a row end");
    require(frame.poly_contact_clearance - frame.poly_pad_half + rule::Cnt_c >= rule::Cnt_f,
            "Cnt.f between a poly pad and a diffusion contact, held by Cnt.e");

    // ---- rows and wells --------------------------------------------------------
    frame.nwell_low = kit::nwell_low;
    frame.nmos = Band{kit::nwell_low - rule::NW_d - kNmosWidth, kit::nwell_low - rule::NW_d};
    frame.pmos = Band{kit::nwell_low + rule::NW_c, kit::nwell_low + rule::NW_c + kPmosWidth};
    frame.nwell_over_tie = kit::tie_half + rule::NW_e;
    frame.nwell_side = rule::NW_e;
    frame.psd = Band{frame.pmos.low - rule::pSD_i, kit::row_height - kit::tie_half - rule::pSD_d1};
    frame.tie_psd_half = kit::tie_half + rule::pSD_c1;
    require(frame.psd.low - frame.nmos.high >= rule::pSD_j, "pSD.j above the NMOS row");
    require(frame.psd.high - frame.pmos.high >= rule::pSD_c, "pSD.c above the PMOS row");

    // The outer poly join runs Gat.d above the substrate tie, and the gates that
    // end above it keep Gat.b from it.
    frame.outer_join_low = kit::tie_half + rule::Gat_d;
    require(frame.nmos.low - rule::Gat_c - rule::Gat_b - rule::Gat_a >= frame.outer_join_low,
            "room for the outer poly join");
    require(kit::row_height - kit::tie_half - rule::Gat_d - rule::Gat_c >= frame.pmos.high,
            "Gat.d between a gate end and the n-well tie");

    // ---- tracks ----------------------------------------------------------------
    const Coord track_step = frame.stub_half + rule::M1_b + rule::M1_a / 2;
    require(track_step >= rule::Cnt_a + rule::Cnt_b, "Cnt.b between the contacts of a slot");
    const Coord gap = floor_to_grid((frame.nmos.high + frame.pmos.low) / 2);
    const Coord gap_step = frame.poly_pad_half + rule::Gat_b / 2;
    require(gap - frame.poly_contact_clearance >= frame.nmos.high, "Cnt.e below the gap track");
    require(gap + frame.poly_contact_clearance <= frame.pmos.low, "Cnt.e above the gap track");

    frame.tracks.emplace_back("vss", 0);
    name_tracks(frame, "n", spread(frame.nmos.low + frame.activ_end, frame.nmos.high - frame.activ_end, track_step));
    frame.tracks.emplace_back("gap_low", gap - gap_step);
    frame.tracks.emplace_back("gap", gap);
    frame.tracks.emplace_back("gap_high", gap + gap_step);
    name_tracks(frame, "p", spread(frame.pmos.low + frame.activ_end, frame.pmos.high - frame.activ_end, track_step));
    frame.tracks.emplace_back("vdd", kit::row_height);
    return frame;
}

}  // namespace

// -----------------------------------------------------------------------------
// Grid
// -----------------------------------------------------------------------------
Coord floor_to_grid(Coord value) {
    const Coord grid = rule::grid;
    return value >= 0 ? value / grid * grid : -((-value + grid - 1) / grid * grid);
}

Coord ceil_to_grid(Coord value) { return -floor_to_grid(-value); }

// -----------------------------------------------------------------------------
// Tracks
// -----------------------------------------------------------------------------
Coord Template::track(const std::string& track_name) const {
    for (const auto& [known, place] : tracks) {
        if (known == track_name) return place;
    }
    throw std::invalid_argument("template " + name + " has no track '" + track_name + "'");
}

Coord Template::least_step(Coord length) const { return ceil_to_grid(contact_to_gate + length / 2); }

bool Template::has_track(const std::string& track_name) const {
    return std::any_of(tracks.begin(), tracks.end(), [&](const auto& entry) { return entry.first == track_name; });
}

bool Template::poly_contact_track(const std::string& track_name) const {
    return track_name == "gap_low" || track_name == "gap" || track_name == "gap_high";
}

std::vector<std::string> Template::contact_tracks(Polarity polarity) const {
    const std::string prefix = polarity == Polarity::n ? "n_" : "p_";
    std::vector<std::string> names;
    for (const auto& entry : tracks) {
        if (entry.first.compare(0, prefix.size(), prefix) == 0) names.push_back(entry.first);
    }
    return names;
}

// -----------------------------------------------------------------------------
// The two templates
// -----------------------------------------------------------------------------
const Template& single_row() {
    static const Template frame =
        derive("single_row", Site{"CoreSite", kit::site_width, kit::row_height, "Y", false}, 1);
    return frame;
}

const Template& double_row() {
    static const Template frame =
        derive("double_row", Site{"zr_dh_site", kit::site_width, 2 * kit::row_height, "X Y", true}, 2);
    return frame;
}

const Template& template_named(TemplateName name) {
    return name == TemplateName::single_row ? single_row() : double_row();
}

}  // namespace zurad::layout
