// =============================================================================
// test_template.cpp : SG13G2 rules and the two cell templates
// =============================================================================
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <utility>
#include <vector>

#include "layout/template.hpp"
#include "tech/sg13g2.hpp"

namespace rule = zurad::tech::rule;
using zurad::geom::Coord;
using zurad::layout::Polarity;
using zurad::layout::Template;
using zurad::layout::TemplateName;
using zurad::test::Failure;

namespace {

const std::string kTechFile = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";

// -----------------------------------------------------------------------------
// Kit technology data
// -----------------------------------------------------------------------------
const std::vector<std::pair<std::string, Coord>> kRules{
    {"grid",   rule::grid},   {"Act_a",  rule::Act_a},  {"Act_b",  rule::Act_b},  {"Act_c", rule::Act_c},
    {"Gat_a",  rule::Gat_a},  {"Gat_b",  rule::Gat_b},  {"Gat_c",  rule::Gat_c},  {"Gat_d", rule::Gat_d},
    {"Cnt_a",  rule::Cnt_a},  {"Cnt_b",  rule::Cnt_b},  {"Cnt_c",  rule::Cnt_c},  {"Cnt_d", rule::Cnt_d},
    {"Cnt_e",  rule::Cnt_e},  {"Cnt_f",  rule::Cnt_f},  {"M1_a",   rule::M1_a},   {"M1_b",  rule::M1_b},
    {"M1_c1",  rule::M1_c1},  {"NW_c",   rule::NW_c},   {"NW_d",   rule::NW_d},   {"NW_e",  rule::NW_e},
    {"pSD_c",  rule::pSD_c},  {"pSD_c1", rule::pSD_c1}, {"pSD_d1", rule::pSD_d1}, {"pSD_i", rule::pSD_i},
    {"pSD_j",  rule::pSD_j},  {"V1_a",   rule::V1_a},   {"V1_c",   rule::V1_c},
};

std::string missing_data(const std::string& path) {
    return "the kit's technology data is missing, looked for " + path;
}

// Values in the file's units (um, um2)
std::map<std::string, double> kit_values(const std::string& path, const std::vector<std::string>& keys) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(missing_data(path));
    const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};

    std::map<std::string, double> values;
    for (const auto& key : keys) {
        const std::string quoted = "\"" + key + "\"";
        for (auto at = text.find(quoted); at != std::string::npos && !values.count(key); at = text.find(quoted, at + 1)) {
            const auto colon = text.find_first_not_of(" \t\r\n", at + quoted.size());
            if (colon == std::string::npos || text[colon] != ':') continue;

            const char* start = text.c_str() + colon + 1;
            char* end = nullptr;
            const double value = std::strtod(start, &end);
            const auto after = text.find_first_not_of(" \t\r\n", static_cast<std::size_t>(end - text.c_str()));
            if (end == start || (after != std::string::npos && text[after] != ',' && text[after] != '}')) {
                throw std::runtime_error(path + ": " + key + " is not a number");
            }
            values[key] = value;
        }
        if (!values.count(key)) throw std::runtime_error(path + ": no " + key);
    }
    return values;
}

// Rules that differ from the file, empty when all agree
std::string rule_mismatches(const std::string& path) {
    std::vector<std::string> keys;
    for (const auto& entry : kRules) keys.push_back(entry.first);
    keys.push_back("Act_d");
    const auto values = kit_values(path, keys);

    std::string report;
    for (const auto& [name, ours] : kRules) {
        const long long kit = std::llround(values.at(name) * 1e3);
        if (kit != ours) report += " " + name + " is " + std::to_string(ours) + " nm, kit " + std::to_string(kit) + " nm.";
    }
    const long long area = std::llround(values.at("Act_d") * 1e6);
    const long long our_area = std::llround(zurad::tech::Act_d_nm2);
    if (area != our_area) {
        report += " Act_d is " + std::to_string(our_area) + " nm2, kit " + std::to_string(area) + " nm2.";
    }
    return report;
}

std::string failure(const std::string& path) {
    try {
        rule_mismatches(path);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// A techParams object built from sg13g2.hpp. An empty value leaves the key out.
std::string tech_text(const std::string& key = "", const std::string& value = "-") {
    std::ostringstream text;
    text << "{\n    \"techParams\": {\n        \"techName\": \"SG13G2\",\n";
    for (const auto& [name, nm] : kRules) {
        if (name == key && value.empty()) continue;
        text << "        \"" << name << "\": " << (name == key ? value : std::to_string(nm / 1e3)) << ",\n";
    }
    text << "        \"Act_d\": " << zurad::tech::Act_d_nm2 / 1e6 << "\n    }\n}\n";
    return text.str();
}

struct ScratchFile {
    std::filesystem::path path;

    ScratchFile(const std::string& name, const std::string& text) {
        const auto folder = std::filesystem::temp_directory_path() / "zurad_test_template";
        std::filesystem::create_directories(folder);
        path = folder / name;
        std::ofstream(path) << text;
    }
    ~ScratchFile() {
        std::error_code ignored;
        std::filesystem::remove(path, ignored);
    }
};

const std::vector<const Template*> kTemplates{&zurad::layout::single_row(), &zurad::layout::double_row()};

Coord round_up(Coord value) { return (value + rule::grid - 1) / rule::grid * rule::grid; }

}  // namespace

// -----------------------------------------------------------------------------
// Rules against the kit
// -----------------------------------------------------------------------------
TEST_CASE("rules agree with the kit's technology data") {
    const char* root = std::getenv("PDK_ROOT");
    const bool unset = root == nullptr || *root == '\0';
    const std::string path = (unset ? std::string("$PDK_ROOT") : std::string(root)) + "/" + kTechFile;
    if (unset) throw Failure("PDK_ROOT is unset, " + missing_data(path));
    if (!std::filesystem::is_regular_file(path)) throw Failure(missing_data(path));

    const std::string report = rule_mismatches(path);
    if (!report.empty()) throw Failure("rules differ from " + path + ":" + report);
}

TEST_CASE("missing technology file") {
    const auto path = (std::filesystem::temp_directory_path() / "zurad_test_template" / "nokit.json").string();
    const std::string message = failure(path);
    CHECK(mentions(message, "technology data is missing"));
    CHECK(mentions(message, path));
}

TEST_CASE("garbled and absent keys") {
    const ScratchFile garbled("garbled.json", tech_text("Act_a", "\"x\""));
    CHECK(mentions(failure(garbled.path.string()), "Act_a is not a number"));

    const ScratchFile absent("absent.json", tech_text("Cnt_f", ""));
    CHECK(mentions(failure(absent.path.string()), "no Cnt_f"));
}

TEST_CASE("one rule off by a grid step") {
    const ScratchFile same("same.json", tech_text("Act_a", "0.15"));
    CHECK_EQ(rule_mismatches(same.path.string()), std::string());

    const ScratchFile step("step.json", tech_text("Act_a", "0.155"));
    const std::string report = rule_mismatches(step.path.string());
    CHECK(mentions(report, "Act_a is 150 nm, kit 155 nm"));

    const ScratchFile wider("wider.json", tech_text("Act_a", "0.16"));
    const std::string wider_report = rule_mismatches(wider.path.string());
    CHECK(mentions(wider_report, "Act_a is 150 nm, kit 160 nm"));
    CHECK(!mentions(wider_report, "Gat_a"));
}

// -----------------------------------------------------------------------------
// Template numbers
// -----------------------------------------------------------------------------
TEST_CASE("least step is set by the contact to gate rule") {
    for (const Template* frame : kTemplates) {
        const Coord contact_to_gate = rule::Cnt_a / 2 + rule::Cnt_f + rule::Gat_a / 2;
        CHECK_EQ(frame->least_step(rule::Gat_a), round_up(contact_to_gate));
        CHECK_EQ(frame->least_step(rule::Gat_a), 255);
        CHECK_EQ(frame->least_step(500), 440);

        // one grid step tighter leaves the contact under Cnt.f from the gate
        const Coord tighter = frame->least_step(rule::Gat_a) - rule::grid;
        CHECK(tighter - rule::Gat_a / 2 - rule::Cnt_a / 2 < rule::Cnt_f);
        CHECK_EQ(frame->metal_space, rule::M1_b);
        CHECK_EQ(frame->poly_to_activ, rule::Gat_d);
    }
}

TEST_CASE("device rows, wells and implant") {
    for (const Template* frame : kTemplates) {
        CHECK_EQ(frame->nmos.low, 720);
        CHECK_EQ(frame->nmos.high, 1440);
        CHECK_EQ(frame->pmos.low, 2060);
        CHECK_EQ(frame->pmos.high, 3180);

        CHECK_EQ(frame->nmos.high + rule::NW_d, frame->nwell_low);
        CHECK_EQ(frame->pmos.low - rule::NW_c, frame->nwell_low);
        CHECK_EQ(frame->nwell_over_tie, 390);
        CHECK_EQ(frame->nwell_side, 240);

        CHECK_EQ(frame->psd.low, 1760);
        CHECK_EQ(frame->psd.low, frame->pmos.low - rule::pSD_i);
        CHECK_EQ(frame->psd.high, 3600);
        CHECK_EQ(frame->psd.high, frame->row_height - frame->tie_half - rule::pSD_d1);
        CHECK_EQ(frame->tie_psd_half, 180);

        CHECK_EQ(frame->pin_width, 210);
        CHECK_EQ(frame->pin_width, rule::V1_a + 2 * rule::V1_c);
    }
}

TEST_CASE("routing tracks") {
    const std::vector<std::pair<std::string, Coord>> expected{
        {"vss",     0},    {"n_low",   870},  {"n_high",   1290}, {"gap_low", 1510}, {"gap",    1750},
        {"gap_high", 1990}, {"p_low",  2210}, {"p_mid",    2620}, {"p_high",  3030}, {"vdd",    3780},
    };
    for (const Template* frame : kTemplates) {
        CHECK(frame->tracks == expected);

        const Coord least_step = frame->stub_half + rule::M1_b + rule::M1_a / 2;
        for (const Polarity polarity : {Polarity::n, Polarity::p}) {
            const auto names = frame->contact_tracks(polarity);
            for (std::size_t index = 1; index < names.size(); ++index) {
                CHECK(frame->track(names[index]) - frame->track(names[index - 1]) >= least_step);
            }
        }

        const Coord gap = frame->track("gap");
        CHECK(gap - frame->nmos.high >= frame->poly_contact_clearance);
        CHECK(frame->pmos.low - gap >= frame->poly_contact_clearance);
    }
}

TEST_CASE("sites and halves") {
    const Template& single = zurad::layout::single_row();
    CHECK_EQ(single.site.name, std::string("CoreSite"));
    CHECK_EQ(single.site.width, 480);
    CHECK_EQ(single.site.height, 3780);
    CHECK(!single.site.own);
    CHECK_EQ(single.site.symmetry, std::string("Y"));
    CHECK_EQ(single.halves, 1);
    CHECK_EQ(single.height(), 3780);

    const Template& twin = zurad::layout::double_row();
    CHECK_EQ(twin.site.name, std::string("zr_dh_site"));
    CHECK_EQ(twin.site.width, 480);
    CHECK_EQ(twin.site.height, 7560);
    CHECK(twin.site.own);
    CHECK_EQ(twin.site.symmetry, std::string("X Y"));
    CHECK_EQ(twin.halves, 2);
    CHECK_EQ(twin.height(), 7560);

    CHECK(&zurad::layout::template_named(TemplateName::single_row) == &single);
    CHECK(&zurad::layout::template_named(TemplateName::double_row) == &twin);
}

TEST_CASE("track lookup") {
    for (const Template* frame : kTemplates) {
        CHECK_THROWS(frame->track("p_top"));
        CHECK(frame->has_track("p_mid"));
        CHECK(!frame->has_track("n_mid"));

        for (const auto& entry : frame->tracks) {
            const bool poly = entry.first == "gap_low" || entry.first == "gap" || entry.first == "gap_high";
            CHECK_EQ(frame->poly_contact_track(entry.first), poly);
        }

        CHECK(frame->contact_tracks(Polarity::n) == (std::vector<std::string>{"n_low", "n_high"}));
        CHECK(frame->contact_tracks(Polarity::p) == (std::vector<std::string>{"p_low", "p_mid", "p_high"}));
    }
}
