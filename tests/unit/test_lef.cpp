// =============================================================================
// test_lef.cpp : LEF site and macro views
// =============================================================================
#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder"
#endif

#include "check.hpp"

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "layout/diffusion.hpp"
#include "layout/engine.hpp"
#include "tech/sg13g2.hpp"
#include "lef/lef_reader.hpp"
#include "lef/lef_writer.hpp"

namespace fs = std::filesystem;
using zurad::layout::Layout;

namespace {

Layout drawn() {
    const auto schematic = zurad::spice::read_subcircuit(ZURAD_SOURCE_DIR "/cells/zr_d2ra_andnand2_1.spice",
                                                         "zr_d2ra_andnand2_1");
    return zurad::layout::build(zurad::cells::d2ra_andnand2_1(), schematic);
}

Layout nand2() {
    const auto schematic = zurad::spice::read_subcircuit(ZURAD_SOURCE_DIR "/cells/zr_nand2_1.spice", "zr_nand2_1");
    return zurad::layout::build(zurad::cells::nand2_1(), schematic);
}

std::string macro_text(const Layout& layout) {
    std::ostringstream out;
    zurad::lef::write_library(out, {&layout});
    return out.str();
}

// text of one PIN block, empty when the pin is missing
std::string pin_block(const std::string& text, const std::string& net) {
    const std::string open = "  PIN " + net + "\n";
    const std::string close = "  END " + net + "\n";
    const auto start = text.find(open);
    if (start == std::string::npos) return "";
    const auto end = text.find(close, start);
    if (end == std::string::npos) return "";
    return text.substr(start, end + close.size() - start);
}

std::size_t count_of(const std::string& text, const std::string& word) {
    std::size_t count = 0;
    for (auto at = text.find(word); at != std::string::npos; at = text.find(word, at + word.size())) ++count;
    return count;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// -----------------------------------------------------------------------------
// Microns
// -----------------------------------------------------------------------------
TEST_CASE("microns text") {
    CHECK_EQ(zurad::lef::microns(0), std::string("0"));
    CHECK_EQ(zurad::lef::microns(5760), std::string("5.76"));
    CHECK_EQ(zurad::lef::microns(220), std::string("0.22"));
    CHECK_EQ(zurad::lef::microns(-220), std::string("-0.22"));
    CHECK_EQ(zurad::lef::microns(1005), std::string("1.005"));
    CHECK_EQ(zurad::lef::microns(7), std::string("0.007"));
    CHECK_EQ(zurad::lef::microns(-7), std::string("-0.007"));
    CHECK_EQ(zurad::lef::microns(7560), std::string("7.56"));
    CHECK_EQ(zurad::lef::microns(2000), std::string("2"));
    CHECK_EQ(zurad::lef::microns(-1000), std::string("-1"));
}

// -----------------------------------------------------------------------------
// Site
// -----------------------------------------------------------------------------
TEST_CASE("double-height site") {
    const auto& site = zurad::layout::double_row().site;
    CHECK(site.own);
    CHECK(!zurad::layout::single_row().site.own);
    const std::string library = macro_text(drawn());
    const auto start = library.find("\nSITE " + site.name + "\n");
    const auto end = library.find("\nEND " + site.name + "\n");
    CHECK(start != std::string::npos && end != std::string::npos && start < end);
    const std::string text = library.substr(start, end + 1 - start);

    CHECK(contains(text, "  CLASS CORE ;\n"));
    CHECK(contains(text, "  SIZE 0.48 BY 7.56 ;\n"));
    CHECK(contains(text, "  SYMMETRY X Y ;\n"));
    CHECK(contains(library, "END LIBRARY"));
}

// -----------------------------------------------------------------------------
// Macro
// -----------------------------------------------------------------------------
TEST_CASE("macro has one pin per port") {
    const Layout layout = drawn();
    const std::string text = macro_text(layout);

    CHECK(contains(text, "MACRO zr_d2ra_andnand2_1\n"));
    CHECK(contains(text, "  SIZE 4.8 BY 7.56 ;\n"));
    CHECK(contains(text, "  SITE zr_dh_site ;\n"));
    CHECK_EQ(count_of(text, "  PIN "), std::size_t{8});
    for (const char* net : {"A", "B", "C", "D", "Y", "Z", "VDD", "VSS"}) {
        CHECK_EQ(count_of(text, std::string("  PIN ") + net + "\n"), std::size_t{1});
        const std::string block = pin_block(text, net);
        CHECK(!block.empty());
        CHECK(contains(block, "      LAYER Metal1 ;\n"));
        CHECK(contains(block, "        RECT "));
    }
}

TEST_CASE("macro supply pins") {
    const std::string text = macro_text(drawn());
    const std::string vdd = pin_block(text, "VDD");
    const std::string vss = pin_block(text, "VSS");
    CHECK(contains(vdd, "USE POWER ;"));
    CHECK(!contains(vdd, "USE GROUND"));
    CHECK(contains(vss, "USE GROUND ;"));
    CHECK(!contains(vss, "USE POWER"));

    // both VSS rails belong to the one pin
    CHECK(contains(vss, "RECT 0 -0.22 4.8 0.22 ;"));
    CHECK(contains(vss, "RECT 0 7.34 4.8 7.78 ;"));
    CHECK(contains(vdd, "RECT 0 3.56 4.8 4 ;"));
}

TEST_CASE("macro signal directions") {
    const std::string text = macro_text(drawn());
    for (const char* net : {"A", "B", "C", "D"}) {
        const std::string block = pin_block(text, net);
        CHECK(contains(block, "DIRECTION INPUT ;"));
        CHECK(contains(block, "USE SIGNAL ;"));
        CHECK(contains(block, "ANTENNAGATEAREA "));
    }
    for (const char* net : {"Y", "Z"}) {
        const std::string block = pin_block(text, net);
        CHECK(contains(block, "DIRECTION OUTPUT ;"));
        CHECK(contains(block, "USE SIGNAL ;"));
        CHECK(!contains(block, "ANTENNAGATEAREA"));
    }
    CHECK(contains(pin_block(text, "A"), "ANTENNAGATEAREA 0.7176 LAYER Metal1 ;"));
    CHECK(contains(pin_block(text, "B"), "ANTENNAGATEAREA 0.4784 LAYER Metal1 ;"));
}

// -----------------------------------------------------------------------------
// Diffusion on output nets
// -----------------------------------------------------------------------------
// zr_nand2_1, summed from its drawn boxes. Y holds the NMOS drain end (0.34 um
// past the gate, 0.72 wide) and the shared PMOS drain (0.55 um between the
// gates, 1.12 wide). VSS adds the full tie strip (1.92 by 0.30) to its NMOS
// source end, and n1 has no contact, so it is left out.
TEST_CASE("output diffusion area against a hand sum") {
    const auto area = zurad::layout::diffusion_area_um2(nand2());
    CHECK_NEAR(area.at("Y"), 0.34 * 0.72 + 0.55 * 1.12, 1e-9);
    CHECK_NEAR(area.at("VDD"), 2 * 0.34 * 1.12 + 1.92 * 0.30, 1e-9);
    CHECK_NEAR(area.at("VSS"), 0.34 * 0.72 + 1.92 * 0.30, 1e-9);
    CHECK(area.count("n1") == 0);

    const std::string text = macro_text(nand2());
    CHECK(contains(pin_block(text, "Y"), "    USE SIGNAL ;\n    ANTENNADIFFAREA 0.8608 LAYER Metal1 ;\n"));
    CHECK(!contains(pin_block(text, "A"), "ANTENNADIFFAREA"));
    CHECK(contains(pin_block(text, "A"), "ANTENNAGATEAREA"));
}

TEST_CASE("output diffusion of both halves of a D2RA cell") {
    const std::string text = macro_text(drawn());
    for (const char* net : {"Y", "Z"}) CHECK(contains(pin_block(text, net), "ANTENNADIFFAREA "));
    for (const char* net : {"A", "B", "C", "D", "VDD", "VSS"}) CHECK(!contains(pin_block(text, net), "ANTENNADIFFAREA"));
}

TEST_CASE("diffusion island with contacts of two nets throws") {
    namespace layer = zurad::tech::layer;
    Layout layout("zr_case_short");
    layout.cell.add_box(layer::Activ, {0, 0, 1000, 500});
    layout.contacts.push_back({"Y", {100, 170, 260, 330}});
    CHECK_NEAR(zurad::layout::diffusion_area_um2(layout).at("Y"), 0.5, 1e-12);

    layout.cell.add_box(layer::GatPoly, {400, -200, 530, 700});
    layout.contacts.push_back({"VSS", {700, 170, 860, 330}});
    const auto split = zurad::layout::diffusion_area_um2(layout);
    CHECK_NEAR(split.at("Y"), 0.4 * 0.5, 1e-12);
    CHECK_NEAR(split.at("VSS"), 0.47 * 0.5, 1e-12);

    layout.contacts.push_back({"A", {200, 170, 360, 330}});
    CHECK_THROWS(zurad::layout::diffusion_area_um2(layout));
}

TEST_CASE("output with no diffusion throws") {
    Layout layout = nand2();
    for (auto& contact : layout.contacts) {
        if (contact.net == "Y") contact.net = "n2";
    }
    CHECK_THROWS(macro_text(layout));
}

TEST_CASE("library LEF: site ahead of every macro") {
    const Layout single = nand2();
    const Layout twin = drawn();
    std::ostringstream out;
    zurad::lef::write_library(out, {&single, &twin});
    const std::string text = out.str();
    CHECK_EQ(count_of(text, "\nSITE "), std::size_t{1});
    CHECK_EQ(count_of(text, "\nMACRO "), std::size_t{2});
    CHECK_EQ(count_of(text, "END LIBRARY"), std::size_t{1});
    CHECK_EQ(count_of(text, "VERSION 5.8"), std::size_t{1});
    CHECK(text.find("SITE zr_dh_site\n") < text.find("MACRO zr_nand2_1\n"));
    CHECK(text.find("MACRO zr_nand2_1\n") < text.find("MACRO zr_d2ra_andnand2_1\n"));
}

TEST_CASE("macro obstruction holds the inner nets") {
    const std::string text = macro_text(drawn());
    const auto start = text.find("  OBS\n");
    CHECK(start != std::string::npos);
    const auto end = text.find("  END\n", start);
    CHECK(end != std::string::npos);
    const std::string block = text.substr(start, end - start);
    CHECK(contains(block, "    LAYER Metal1 ;\n"));
    CHECK(contains(block, "        RECT "));
    CHECK(start > text.rfind("  PIN "));
}

// A cell with no device rows is written as the kit writes sg13g2_fill_1
TEST_CASE("fill macro is a spacer with its rails alone") {
    const auto schematic = zurad::spice::read_subcircuit(ZURAD_SOURCE_DIR "/cells/zr_fill_dh_1.spice", "zr_fill_dh_1");
    const Layout fill = zurad::layout::build(zurad::cells::fill_dh_1(), schematic);
    const std::string text = macro_text(fill);
    CHECK(contains(text, "MACRO zr_fill_dh_1\n  CLASS CORE SPACER ;\n"));
    CHECK(contains(text, "  SIZE 0.48 BY 7.56 ;\n"));
    CHECK(contains(text, "  SITE zr_dh_site ;\n"));
    CHECK_EQ(count_of(text, "  PIN "), std::size_t{2});
    CHECK(contains(pin_block(text, "VSS"), "RECT 0 -0.22 0.48 0.22 ;"));
    CHECK(contains(pin_block(text, "VSS"), "RECT 0 7.34 0.48 7.78 ;"));
    CHECK(contains(pin_block(text, "VDD"), "RECT 0 3.56 0.48 4 ;"));

    CHECK(contains(macro_text(drawn()), "MACRO zr_d2ra_andnand2_1\n  CLASS CORE ;\n"));
    CHECK(contains(macro_text(nand2()), "MACRO zr_nand2_1\n  CLASS CORE ;\n"));
}

TEST_CASE("macro off the site width throws") {
    Layout layout = drawn();
    layout.width += 5;
    CHECK_THROWS(macro_text(layout));

    layout.width = 5760 - 480 / 2;
    CHECK_THROWS(macro_text(layout));

    Layout tall = drawn();
    tall.height += 5;
    CHECK_THROWS(macro_text(tall));
}

TEST_CASE("LEF reader: SIZE of the named macro only") {
    const fs::path folder = fs::temp_directory_path() / ("zurad_lef_reader_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::ofstream(folder / "cells.lef") << "MACRO cell_10\n  SIZE 9.6 BY 3.78 ;\nEND cell_10\n"
                                        << "MACRO cell_1\n  CLASS CORE ;\n  SIZE 1.92 BY 3.78 ;\nEND cell_1\n";
    CHECK_NEAR(zurad::lef::macro_area(folder / "cells.lef", "cell_1"), 1.92 * 3.78, 1e-12);
    CHECK_NEAR(zurad::lef::macro_area(folder / "cells.lef", "cell_10"), 9.6 * 3.78, 1e-12);
    CHECK_THROWS(zurad::lef::macro_area(folder / "cells.lef", "cell_2"));
    CHECK_THROWS(zurad::lef::macro_area(folder / "none.lef", "cell_1"));
    fs::remove_all(folder);
}
