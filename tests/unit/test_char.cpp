// =============================================================================
// test_char.cpp : characteriser, corners, runner and truth reading
// =============================================================================
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <unistd.h>

#include "cells/cells.hpp"
#include "char/cell.hpp"
#include "char/characterise.hpp"
#include "char/decks.hpp"
#include "char/function.hpp"
#include "char/views.hpp"
#include "logic/truth.hpp"
#include "spice/corner.hpp"
#include "spice/runner.hpp"

#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder as a string literal"
#endif

namespace ch = zurad::characteriser;
namespace fs = std::filesystem;
using zurad::spice::Corner;
using zurad::spice::Result;

namespace {

const Corner kTyp{"typ", "tt", 1.2, 25, "lib/zurad_typ_1p20V_25C.lib"};

ch::CellSpec andnand() {
    ch::CellSpec cell;
    cell.name = "zr_d2ra_andnand2_1";
    cell.ports = {"A", "B", "C", "D", "Y", "Z", "VDD", "VSS"};
    cell.inputs = {"A", "B", "C", "D"};
    cell.outputs = {{"Y", ch::Function("!((A&C)|(B&D&(A|C)))"), "!(A&C)"}, {"Z", ch::Function("!((B&(C|D))|(A&D))"), "!(B|D)"}};
    cell.pairs = {{"A", "B"}, {"C", "D"}};
    return cell;
}

ch::CellSpec majority() {
    ch::CellSpec cell;
    cell.name = "zr_maj3_1";
    cell.ports = {"A", "B", "C", "X", "VDD", "VSS"};
    cell.inputs = {"A", "B", "C"};
    cell.outputs = {{"X", ch::Function("(A&B)|(A&C)|(B&C)")}};
    return cell;
}

// Every wanted figure of every deck, outputs settled on the rail they head for
std::vector<Result> settled_results(const ch::CellSpec& cell, const Corner& corner, ch::Stepping stepping = ch::Stepping::adaptive) {
    const auto jobs = ch::jobs(cell, corner, "/dev/null", stepping);
    const auto all = ch::groups(cell);
    std::vector<Result> results;
    for (const auto& job : jobs) {
        Result result{job.name, {}, {}};
        for (const auto& name : job.wanted) {
            double value = 0;
            switch (name[0]) {
            case 'd': value = 50e-12; break;
            case 't': value = 40e-12; break;
            case 'q': value = name[1] == 'r' ? -3e-15 : (name[1] == 'f' ? 3e-15 : -1e-14 / corner.vdd); break;
            case 'l': value = -1e-10; break;
            case 'g': value = 0; break;
            case 'v': {
                // v_SLEW_K_OUT_EDGE
                const auto after_slew = name.find('_', 2) + 1;
                const auto after_k = name.find('_', after_slew);
                const std::size_t k = std::stoul(name.substr(after_slew, after_k - after_slew));
                const auto second = name.rfind('_');
                const std::string output = name.substr(after_k + 1, second - after_k - 1);
                const int edge = std::stoi(name.substr(second + 1));
                // the groups follow one another in the deck of a slew
                std::size_t group_index = 0;
                std::size_t first = 0;
                while (k >= first + all[group_index].sides.size() * ch::kLoads.size()) {
                    first += all[group_index].sides.size() * ch::kLoads.size();
                    ++group_index;
                }
                const ch::Group& group = all[group_index];
                for (const auto& pin : cell.outputs) {
                    std::string lower = pin.name;
                    for (auto& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
                    if (lower != output) continue;
                    bool rises_with_leading = false;
                    ch::toggles(cell, group, group.sides[(k - first) / ch::kLoads.size()], pin, &rises_with_leading);
                    // edges 1 and 4: the leading pin rises
                    value = ((edge == 1 || edge == 4) == rises_with_leading) ? corner.vdd : 0;
                }
                break;
            }
            default: break;
            }
            result.figures[name] = value;
        }
        results.push_back(result);
    }
    return results;
}

const ch::TimingArc& arc_of(const ch::CellData& data, const std::string& pin, const std::string& output) {
    for (const auto& arc : data.timing) {
        if (arc.pin == pin && arc.output == output) return arc;
    }
    throw std::runtime_error("no arc " + pin + " to " + output);
}

}  // namespace

// -----------------------------------------------------------------------------
// Liberty functions
// -----------------------------------------------------------------------------
TEST_CASE("liberty function: and-nand at every point") {
    const ch::Function y("!((A&C)|(B&D&(A|C)))");
    CHECK(y({{"A", false}, {"B", false}, {"C", false}, {"D", false}}));
    CHECK(!y({{"A", true}, {"B", false}, {"C", true}, {"D", false}}));
    CHECK(!y({{"A", true}, {"B", true}, {"C", false}, {"D", true}}));
    CHECK(y({{"A", true}, {"B", false}, {"C", false}, {"D", false}}));
    CHECK_EQ(y.pins().size(), std::size_t{4});
}

TEST_CASE("liberty function: other operators") {
    const ch::Function same("A*B+C' ");
    const ch::Function spaced("A B | !C");
    const ch::Function exclusive("A^B");
    for (int code = 0; code < 8; ++code) {
        const ch::Levels levels{{"A", (code & 4) != 0}, {"B", (code & 2) != 0}, {"C", (code & 1) != 0}};
        CHECK_EQ(same(levels), spaced(levels));
        CHECK_EQ(exclusive(levels), levels.at("A") != levels.at("B"));
    }
}

TEST_CASE("liberty function: garbled text and missing levels fail") {
    for (const char* text : {"", "A &", "(A", "A)", "A $ B", "!", "A||B"}) CHECK_THROWS(ch::Function(text));
    const ch::Function y("A&B");
    CHECK_THROWS(y({{"A", true}}));
}

// -----------------------------------------------------------------------------
// Corners
// -----------------------------------------------------------------------------
TEST_CASE("corners from the locked limits file") {
    const auto corners = zurad::spice::read_corners(ZURAD_SOURCE_DIR "/signoff/zurad.limits.toml");
    CHECK_EQ(corners.size(), std::size_t{6});
    CHECK_EQ(corners[0].name, std::string("typ"));
    CHECK_EQ(corners[1].process, std::string("ss"));
    CHECK_NEAR(corners[1].vdd, 1.08, 1e-12);
    CHECK_NEAR(corners[1].temp, 125, 1e-12);
    CHECK_EQ(zurad::spice::library_name(corners[1]), std::string("zurad_slow_1p08V_125C"));
    CHECK_EQ(corners[2].process, std::string("ff"));
    CHECK_NEAR(corners[2].temp, -40, 1e-12);
    CHECK_EQ(zurad::spice::library_name(corners[5]), std::string("zurad_fast_1p65V_m40C"));
}

TEST_CASE("corners: a missing key, an unknown key or a garbled value fails") {
    const std::string whole = "[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\nlib = [\"lib/a.lib\"]\n";
    CHECK_EQ(zurad::spice::parse_corners(whole, "t").size(), std::size_t{1});
    CHECK_THROWS(zurad::spice::parse_corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n", "t"));
    CHECK_THROWS(zurad::spice::parse_corners(whole + "res = \"high\"\n", "t"));
    CHECK_THROWS(zurad::spice::parse_corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2V\ntemp = 25\nlib = [\"a\"]\n", "t"));
    CHECK_THROWS(zurad::spice::parse_corners("[[corner]]\nname = typ\n", "t"));
    CHECK_THROWS(zurad::spice::parse_corners("kind = \"cells\"\n", "t"));
    CHECK_THROWS(zurad::spice::read_corners(ZURAD_SOURCE_DIR "/signoff/nokit.limits.toml"));
}

TEST_CASE("model header: the corner's sections, and no other process") {
    const std::string header = zurad::spice::model_header(kTyp);
    CHECK(header.find("cornerMOSlv.lib mos_tt") != std::string::npos);
    CHECK(header.find(".param vdd=1.2") != std::string::npos);
    Corner fast = kTyp;
    fast.process = "ff";
    CHECK(zurad::spice::model_header(fast).find("cornerMOSlv.lib mos_ff") != std::string::npos);
    CHECK(zurad::spice::model_header(fast).find("cornerDIO.lib dio_ff") != std::string::npos);
    Corner unknown = kTyp;
    unknown.process = "nokit";
    CHECK_THROWS(zurad::spice::model_header(unknown));
}

// -----------------------------------------------------------------------------
// Runner
// -----------------------------------------------------------------------------
TEST_CASE("figures as ngspice prints them") {
    const auto figures = zurad::spice::read_figures(
        "d_0_y_1             =  2.826132e-11 targ=  1.03e-09 trig=  1.0e-09\n"
        "l_3 = -4.5e-10\n"
        "Circuit: * title\n"
        "short_droop_pct = 0.35\n"
        "short_droop_pct = 0.37\n"
        "garbled = 1.0.0\n");
    CHECK_EQ(figures.size(), std::size_t{3});
    CHECK_NEAR(figures.at("d_0_y_1"), 2.826132e-11, 1e-20);
    CHECK_NEAR(figures.at("l_3"), -4.5e-10, 1e-20);
    CHECK_NEAR(figures.at("short_droop_pct"), 0.37, 1e-12);
}

TEST_CASE("runner: an RC step, a missing figure and a broken deck") {
    if (std::getenv("PDK_ROOT") == nullptr) throw zurad::test::Failure("PDK_ROOT is not set");
    const fs::path runs = fs::temp_directory_path() / "zurad_runner_test";
    const std::string rc =
        "* rc step\nv1 a 0 pwl(0 0 1n 0 1.001n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 5n\n"
        ".meas tran tau trig v(a) val=0.5 rise=1 targ v(b) val=0.632 rise=1\n.end\n";
    const auto results = zurad::spice::run_jobs({{"rc", rc, {"tau"}}}, runs, 1);
    CHECK_NEAR(results.front().figures.at("tau"), 1e-9, 0.02e-9);
    CHECK(results.front().cpu_seconds > 0);
    CHECK(results.front().cpu_seconds < 60);
    Result first{"a", {}, {}, 1.25};
    Result second{"b", {}, {}, 0.5};
    CHECK_NEAR(zurad::spice::cpu_seconds({first, second}), 1.75, 1e-12);

    CHECK_THROWS(zurad::spice::run_jobs({{"rc", rc, {"tau", "nothing"}}}, runs, 1));
    CHECK_THROWS(zurad::spice::run_jobs({{"broken", "* broken\nr1 a\n.tran 1p 1n\n.end\n", {}}}, runs, 1));
    CHECK_THROWS(zurad::spice::run_jobs({{"rc", rc, {"tau"}}}, runs, 0));
    fs::remove_all(runs);
}

// -----------------------------------------------------------------------------
// Groups and senses
// -----------------------------------------------------------------------------
TEST_CASE("groups: a pair switches together, with one side state") {
    const auto cell = andnand();
    const auto all = ch::groups(cell);
    CHECK_EQ(all.size(), std::size_t{2});
    CHECK_EQ(all[0].leading, std::string("A"));
    CHECK_EQ(all[0].partner, std::string("B"));
    CHECK_EQ(all[0].sides.size(), std::size_t{1});
    CHECK(all[0].sides[0].at("C") && !all[0].sides[0].at("D"));
    CHECK_EQ(std::string(ch::sense_name(ch::sense(cell, all[0], "A", cell.outputs[0]))), std::string("negative_unate"));
    CHECK_EQ(std::string(ch::sense_name(ch::sense(cell, all[0], "B", cell.outputs[0]))), std::string("positive_unate"));
    CHECK_EQ(std::string(ch::sense_name(ch::sense(cell, all[0], "A", cell.outputs[1]))), std::string("positive_unate"));
    CHECK_EQ(ch::steady_states(cell).size(), std::size_t{4});
}

TEST_CASE("arcs: each D2RA output keeps the rail that moves it alone") {
    const auto cell = andnand();
    const auto all = ch::groups(cell);
    const auto& y = cell.outputs[0];
    const auto& z = cell.outputs[1];
    CHECK(ch::keeps_arc(cell, all[0], "A", y));
    CHECK(!ch::keeps_arc(cell, all[0], "B", y));
    CHECK(ch::keeps_arc(cell, all[0], "B", z));
    CHECK(!ch::keeps_arc(cell, all[0], "A", z));
    CHECK(ch::keeps_arc(cell, all[1], "C", y));
    CHECK(!ch::keeps_arc(cell, all[1], "D", y));
    CHECK(ch::keeps_arc(cell, all[1], "D", z));
    CHECK(!ch::keeps_arc(cell, all[1], "C", z));

    const auto majority_groups = ch::groups(majority());
    CHECK(ch::keeps_arc(majority(), majority_groups[0], "A", majority().outputs[0]));
}

TEST_CASE("arcs: a Liberty function must agree at legal states and name the kept rails") {
    auto cell = andnand();
    ch::check_liberty_functions(cell);

    cell.outputs[0].liberty = "!(A|C)";
    CHECK_THROWS_WITH(ch::check_liberty_functions(cell), "the Liberty function of Y differs at !A&B&C&!D");
    cell.outputs[0].liberty = "B|D";
    CHECK_THROWS_WITH(ch::check_liberty_functions(cell), "the Liberty function of Y must name the pins of its arcs (A C)");
    cell.outputs[0].liberty = "";
    CHECK_THROWS_WITH(ch::check_liberty_functions(cell), "the Liberty function of Y must name the pins of its arcs (A C)");
}

TEST_CASE("liberty: a D2RA output gives its function and arcs over the rails that move it") {
    auto cell = andnand();
    const std::string text = ch::liberty({ch::decode(cell, kTyp, settled_results(cell, kTyp))}, kTyp);
    const auto y_pin = text.find("pin (Y)");
    const auto z_pin = text.find("pin (Z)");
    const auto a_pin = text.find("pin (A)");
    const std::string y = text.substr(y_pin, z_pin - y_pin);
    const std::string z = text.substr(z_pin, a_pin - z_pin);
    CHECK(y.find("function : \"!(A&C)\"") != std::string::npos);
    CHECK(z.find("function : \"!(B|D)\"") != std::string::npos);
    CHECK(y.find("related_pin : \"A\"") != std::string::npos);
    CHECK(y.find("related_pin : \"B\"") == std::string::npos);
    CHECK(z.find("related_pin : \"D\"") != std::string::npos);
    CHECK(z.find("related_pin : \"C\"") == std::string::npos);
}

TEST_CASE("groups: majority has two side states an input") {
    const auto all = ch::groups(majority());
    CHECK_EQ(all.size(), std::size_t{3});
    for (const auto& group : all) CHECK_EQ(group.sides.size(), std::size_t{2});
    CHECK_EQ(ch::steady_states(majority()).size(), std::size_t{8});
}

TEST_CASE("groups: an input that no output follows fails") {
    ch::CellSpec cell = majority();
    cell.outputs = {{"X", ch::Function("A&B")}};
    CHECK_THROWS(ch::groups(cell));
}

// -----------------------------------------------------------------------------
// Tables from the runs
// -----------------------------------------------------------------------------
TEST_CASE("decks: the seven slews in turn with every group, then the pins and leakage") {
    const auto jobs = ch::jobs(majority(), kTyp, "/dev/null");
    CHECK_EQ(jobs.size(), std::size_t{3});
    CHECK(jobs.front().deck.find(".include /dev/null") != std::string::npos);
    // three groups of two side states and seven loads
    CHECK(jobs[0].deck.find("x41 ") != std::string::npos);
    CHECK(jobs[0].deck.find("x42 ") == std::string::npos);
    CHECK(jobs[0].deck.find("xp0 ") == std::string::npos);
    CHECK_EQ(std::count(jobs[0].wanted.begin(), jobs[0].wanted.end(), std::string("d_6_41_x_2")), 1);
    CHECK_EQ(std::count(jobs[0].wanted.begin(), jobs[0].wanted.end(), std::string("qr_c")), 0);
    // three pin instances alone, read in one analysis
    CHECK(jobs[1].name == "zr_maj3_1_typ_pins");
    CHECK(jobs[1].deck.find("xp2 ") != std::string::npos);
    CHECK(jobs[1].deck.find("x0 ") == std::string::npos);
    CHECK_EQ(std::count(jobs[1].wanted.begin(), jobs[1].wanted.end(), std::string("qr_c")), 1);
    CHECK(jobs[1].deck.find("\ntran ", jobs[1].deck.find("\ntran ") + 1) == std::string::npos);
    CHECK(jobs[1].deck.find("alter") == std::string::npos);
    CHECK(jobs[2].deck.find("leakage") != std::string::npos);
    CHECK_THROWS(ch::jobs(majority(), Corner{"fast", "nokit", 1.2, 25, "x.lib"}, "/dev/null"));
}

// each analysis starts from its own operating point, its sources moved first
TEST_CASE("decks: a low and a high start a slew, each after its sources are moved") {
    const std::string deck = ch::jobs(andnand(), kTyp, "/dev/null")[0].deck;
    std::vector<std::size_t> runs;
    for (auto at = deck.find("\ntran "); at != std::string::npos; at = deck.find("\ntran ", at + 1)) runs.push_back(at);
    CHECK_EQ(runs.size(), 2 * ch::kSlews.size());
    std::size_t moves = 0;
    for (auto at = deck.find("\nalter @v"); at != std::string::npos; at = deck.find("\nalter @v", at + 1)) ++moves;
    CHECK_EQ(moves, std::size_t{13 * 4});
    // the lead of the last slew rises over 4.179 ns from 1 ns in the low start, its partner falls
    const auto low = deck.find("alter @vlead0[pwl] = [ 0 0 1n 0 5.179n 1.2 15.179n 1.2 19.358n 0 ]");
    CHECK(low > runs[11] && low < runs[12]);
    CHECK(deck.find("alter @vpartner1[pwl] = [ 0 1.2 1n 1.2 5.179n 0 15.179n 0 19.358n 1.2 ]") < runs[12]);
    // and falls in the high start, its partner rises
    const auto high = deck.find("alter @vlead0[pwl] = [ 0 1.2 1n 1.2 5.179n 0 15.179n 0 19.358n 1.2 ]");
    CHECK(high > runs[12] && high < runs[13]);
    const auto partner = deck.find("alter @vpartner1[pwl] = [ 0 0 1n 0 5.179n 1.2 15.179n 1.2 19.358n 0 ]");
    CHECK(partner > runs[12] && partner < runs[13]);
    // the deck's own sources give the low start of the first slew
    CHECK(deck.find("vlead0 lead0 0 pwl(0 0 1n 0 ") < runs[0]);
    // edges 1 and 2 are read after a low start, 3 and 4 after a high start
    auto read_between = [&](const std::string& figure, std::size_t after, std::size_t before) {
        const auto at = deck.find("meas tran " + figure + " ");
        return at != std::string::npos && at > after && at < before;
    };
    CHECK(read_between("d_0_0_y_1", runs[0], runs[1]));
    CHECK(read_between("d_0_0_y_2", runs[0], runs[1]));
    CHECK(read_between("d_0_0_y_3", runs[1], runs[2]));
    CHECK(read_between("d_0_0_y_4", runs[1], runs[2]));
    CHECK(deck.find("meas tran d_0_0_y_3 trig v(lead0) val=0.6 td=1n fall=1 ") != std::string::npos);
    CHECK(deck.find("meas tran d_0_0_y_4 trig v(lead0) val=0.6 td=11.031n rise=1 ") != std::string::npos);
    // the pin charges are read in a deck of their own, from the low start of 0.0966 ns
    CHECK(deck.find("meas tran qr_a ") == std::string::npos);
    const std::string pins = ch::jobs(andnand(), kTyp, "/dev/null")[1].deck;
    CHECK(pins.find("\ntran ") != std::string::npos);
    CHECK(pins.find("\ntran ", pins.find("\ntran ") + 1) == std::string::npos);
    CHECK(pins.find("vp_a in_a 0 pwl(0 0 1n 0 1.161n 1.2 ") != std::string::npos);
    CHECK(pins.find("vp_b in_b 0 pwl(0 1.2 1n 1.2 1.161n 0 ") != std::string::npos);
    CHECK(pins.find("meas tran qr_a integ i(vp_a) from=1n to=11.161n") != std::string::npos);
}

TEST_CASE("decks: the fixed baseline keeps a deck a group and slew, and reads as the one deck does") {
    const auto cell = majority();
    const auto jobs = ch::jobs(cell, kTyp, "/dev/null", ch::Stepping::fixed);
    CHECK_EQ(jobs.size(), std::size_t{3 * 7 + 2});
    // group B at slew 0: instances 14 to 27 alone
    CHECK(jobs[7].name == "zr_maj3_1_typ_B_0");
    CHECK(jobs[7].deck.find("x14 ") != std::string::npos);
    CHECK(jobs[7].deck.find("x27 ") != std::string::npos);
    CHECK(jobs[7].deck.find("x13 ") == std::string::npos);
    CHECK(jobs[7].deck.find("x28 ") == std::string::npos);
    // one source, moved once for the high start
    const std::string& group_b = jobs[7].deck;
    CHECK(group_b.find("alter @vlead1[pwl] = [ 0 1.2 1n 1.2 1.031n 0 11.031n 0 11.062n 1.2 ]") != std::string::npos);
    CHECK(group_b.find("alter", group_b.find("alter") + 1) == std::string::npos);
    const std::string& pins = jobs[21].deck;
    CHECK(pins.find("xp2 ") != std::string::npos);
    CHECK(pins.find("x0 ") == std::string::npos);

    const auto fixed = ch::decode(cell, kTyp, settled_results(cell, kTyp, ch::Stepping::fixed), ch::Stepping::fixed);
    const auto adaptive = ch::decode(cell, kTyp, settled_results(cell, kTyp));
    CHECK_EQ(fixed.timing.size(), adaptive.timing.size());
    CHECK_EQ(fixed.timing.size(), std::size_t{3});
    CHECK(fixed.timing[2].cell_rise == adaptive.timing[2].cell_rise);
    CHECK(fixed.timing[2].fall_transition == adaptive.timing[2].fall_transition);
    CHECK(fixed.power[2].fall_power == adaptive.power[2].fall_power);
    CHECK_NEAR(fixed.capacitance[1].rise_pf, adaptive.capacitance[1].rise_pf, 1e-12);

    // results of one layout read as the other fail
    CHECK_THROWS(ch::decode(cell, kTyp, settled_results(cell, kTyp, ch::Stepping::fixed)));
    CHECK_THROWS(ch::decode(cell, kTyp, settled_results(cell, kTyp), ch::Stepping::fixed));
}

// ramp = slew / 0.6; adaptive: a tenth of the ramp within 200 to 400 ps
TEST_CASE("decks: the largest step of an adaptive analysis, at each limit") {
    CHECK_NEAR(ch::largest_step_ns(1.98), 0.2, 1e-12);
    CHECK_NEAR(ch::largest_step_ns(2.02), 0.202, 1e-12);
    CHECK_NEAR(ch::largest_step_ns(3.98), 0.398, 1e-12);
    CHECK_NEAR(ch::largest_step_ns(4.02), 0.4, 1e-12);
    CHECK_NEAR(ch::window_of(ch::kSlews.front()).step_ns, 0.2, 1e-12);
    CHECK_NEAR(ch::window_of(ch::kSlews.back()).step_ns, 0.4, 1e-12);

    const std::string deck = ch::jobs(majority(), kTyp, "/dev/null")[0].deck;
    CHECK(deck.find(".option trtol=0.5 chgtol=1e-16\n.control\nsave ") != std::string::npos);
    CHECK(deck.find("\ntran 0.2n 21.062n 0 0.2n\n") != std::string::npos);
    CHECK(deck.find("\ntran 0.4n 29.358n 0 0.4n\n") != std::string::npos);
}

TEST_CASE("decks: the fixed step follows the fastest edge, bounded by count") {
    const ch::Window fast = ch::window_of(ch::kSlews.front(), ch::Stepping::fixed);
    const ch::Window slow = ch::window_of(ch::kSlews.back(), ch::Stepping::fixed);
    CHECK_NEAR(fast.step_ns, 0.006, 1e-12);
    CHECK_NEAR(slow.step_ns, 0.006, 1e-12);
    CHECK_NEAR(ch::window_of(0.009, ch::Stepping::fixed).step_ns, 0.009 / 0.6 / 5, 1e-12);
    CHECK_NEAR(ch::window_of(0.003, ch::Stepping::fixed).step_ns, 0.002, 1e-12);
    CHECK(fast.stop_ns() / fast.step_ns < 40000);

    const std::string deck = ch::jobs(majority(), kTyp, "/dev/null", ch::Stepping::fixed)[0].deck;
    CHECK(deck.find("trtol") == std::string::npos);
    CHECK(deck.find("\ntran 0.006n ") != std::string::npos);
}

// unequal side states, in both orders
TEST_CASE("decode: the slower side state sets the delay") {
    const auto cell = majority();
    for (int order = 0; order < 2; ++order) {
        auto results = settled_results(cell, kTyp);
        // group A, slew 0: instance 0 is side 0 at the least load, instance 7
        // side 1; X rises in edges 1 and 4
        for (const char* edge : {"1", "4"}) {
            results[0].figures[std::string("d_0_0_x_") + edge] = order == 0 ? 10e-12 : 30e-12;
            results[0].figures[std::string("d_0_7_x_") + edge] = order == 0 ? 30e-12 : 10e-12;
        }
        const auto data = ch::decode(cell, kTyp, results);
        CHECK_NEAR(arc_of(data, "A", "X").cell_rise[0][0], 0.030, 1e-12);
        CHECK_NEAR(arc_of(data, "A", "X").cell_fall[0][0], 0.050, 1e-12);
    }
}

// unequal edges from the held state and after the opposite edge, in both orders
TEST_CASE("decode: the slower of the held and the following edge sets each entry") {
    const auto cell = majority();
    const double vdd = kTyp.vdd;
    const auto base = ch::decode(cell, kTyp, settled_results(cell, kTyp));
    // group A, slew 0, instance 0: X rises from the held state in edge 1 and
    // after a fall in edge 4, and falls in edges 3 and 2
    struct Sense {
        const char* held;
        const char* following;
        bool rises;
    };
    for (const Sense& sense : {Sense{"1", "4", true}, Sense{"3", "2", false}}) {
        for (int order = 0; order < 2; ++order) {
            auto results = settled_results(cell, kTyp);
            auto& figures = results[0].figures;
            const std::string held = sense.held;
            const std::string following = sense.following;
            figures["d_0_0_x_" + held] = order == 0 ? 60e-12 : 55e-12;
            figures["d_0_0_x_" + following] = order == 0 ? 55e-12 : 60e-12;
            figures["t_0_0_x_" + held] = 45e-12;
            figures["t_0_0_x_" + following] = 47e-12;
            // the taken edge draws 2 fC more than the other
            const std::string taken = order == 0 ? held : following;
            figures["q_0_0_" + taken] -= 2e-15;
            const auto data = ch::decode(cell, kTyp, results);

            const auto& arc = arc_of(data, "A", "X");
            CHECK_NEAR((sense.rises ? arc.cell_rise : arc.cell_fall)[0][0], 0.060, 1e-12);
            CHECK_NEAR((sense.rises ? arc.rise_transition : arc.fall_transition)[0][0], order == 0 ? 0.045 : 0.047, 1e-12);
            // the energy of the two side states is averaged
            const auto& power = data.power.front();
            const auto& base_power = base.power.front();
            const double step = (sense.rises ? power.rise_power : power.fall_power)[0][0] -
                                (sense.rises ? base_power.rise_power : base_power.fall_power)[0][0];
            CHECK_NEAR(step, vdd * 2e-15 / 2 * 1e12, 1e-9);
        }
    }
}

TEST_CASE("decode: an output that did not settle, or a missing figure, fails") {
    const auto cell = majority();
    auto unsettled = settled_results(cell, kTyp);
    unsettled[0].figures["v_0_0_x_1"] = 0.97 * kTyp.vdd;
    CHECK_THROWS(ch::decode(cell, kTyp, unsettled));

    auto settled = settled_results(cell, kTyp);
    settled[0].figures["v_0_0_x_1"] = 0.985 * kTyp.vdd;
    ch::decode(cell, kTyp, settled);

    // every edge of the high start is held to its rail too
    for (const char* edge : {"v_0_0_x_3", "v_0_0_x_4"}) {
        auto following = settled_results(cell, kTyp);
        following[0].figures[edge] = following[0].figures[edge] > 0 ? 0.97 * kTyp.vdd : 0.03 * kTyp.vdd;
        CHECK_THROWS(ch::decode(cell, kTyp, following));
    }

    auto missing = settled_results(cell, kTyp);
    missing[0].figures.erase("q_0_0_1");
    CHECK_THROWS(ch::decode(cell, kTyp, missing));

    auto short_list = settled_results(cell, kTyp);
    short_list.pop_back();
    CHECK_THROWS(ch::decode(cell, kTyp, short_list));
}

// a pair edge switches Y and Z once, so its energy is booked once
TEST_CASE("decode: one A edge of the and-nand sums to one supply integral") {
    const auto cell = andnand();
    auto results = settled_results(cell, kTyp);
    const double vdd = kTyp.vdd;
    const double supply = 30e-15;     // J drawn while A rises, at slew 1 and load 1
    const double before = 2e-9;       // VDD leakage in 0110, A
    const double after = 4e-9;        // in 1010
    const ch::Window window = ch::window_of(ch::kSlews[1]);
    const double seconds = (window.first_end_ns() - window.start_ns) * 1e-9;
    Result& deck = results[0];
    deck.figures["q_1_1_1"] = -(supply + 0.5 * (before + after) * vdd * seconds) / vdd;
    results.back().figures["l_1"] = -before;
    results.back().figures["l_3"] = -after;
    const auto data = ch::decode(cell, kTyp, results);

    double booked = 0;
    int groups = 0;
    for (const auto& power : data.power) {
        if (power.pin != "A" && power.pin != "B") continue;
        ++groups;
        // A rises, so Y falls
        booked += power.fall_power[1][1] * 1e-12;
    }
    CHECK_EQ(groups, 1);
    CHECK_EQ(data.power.size(), std::size_t{2});
    const double loads = 2 * 0.5 * ch::kLoads[1] * 1e-12 * vdd * vdd;
    CHECK(std::abs(booked + loads - supply) <= 0.05 * supply);
    CHECK(std::abs(booked + loads - supply) <= 1e-20);
}

// 1% short of the rail at 0.3 pF is 4.3 fJ at 1.2 V
TEST_CASE("decode: a rising load short of its rail is charged in full") {
    const auto cell = majority();
    auto results = settled_results(cell, kTyp);
    const double settled = ch::decode(cell, kTyp, results).power.front().rise_power[0][6];
    // group A, slew 0: instance 6 is side 0 at 0.3 pF, where A rising makes X rise
    results[0].figures["v_0_6_x_1"] = 0.99 * kTyp.vdd;
    const double short_of_rail = ch::decode(cell, kTyp, results).power.front().rise_power[0][6];
    const double owed = 0.3e-12 * kTyp.vdd * 0.01 * kTyp.vdd * 1e12;
    CHECK_NEAR(short_of_rail - settled, owed / 2, 1e-9);
}

TEST_CASE("decode: leakage counts the supply and the high inputs") {
    const auto cell = majority();
    auto results = settled_results(cell, kTyp);
    results.back().figures["l_7"] = -100e-12;
    results.back().figures["g_7"] = -50e-12;
    const auto data = ch::decode(cell, kTyp, results);
    CHECK_NEAR(data.leakage[7].power_pw, 150 * 1.2, 1e-6);
    CHECK_EQ(ch::when_of(cell, data.leakage[7].state), std::string("A&B&C"));

    results.back().figures["l_0"] = 0;
    CHECK_THROWS(ch::decode(cell, kTyp, results));
}

// -----------------------------------------------------------------------------
// Views
// -----------------------------------------------------------------------------
TEST_CASE("liberty: energy on Y only, dont_use on the filter") {
    auto cell = andnand();
    const auto data = ch::decode(cell, kTyp, settled_results(cell, kTyp));
    const std::string text = ch::liberty({data}, kTyp);
    CHECK(text.find("library (zurad_typ_1p20V_25C)") != std::string::npos);
    CHECK(text.find("dont_use") == std::string::npos);
    const auto z_pin = text.find("pin (Z)");
    const auto a_pin = text.find("pin (A)");
    CHECK(text.find("internal_power", z_pin) > a_pin);

    auto filter = majority();
    filter.dont_use = true;
    CHECK(ch::liberty({ch::decode(filter, kTyp, settled_results(filter, kTyp))}, kTyp).find("dont_use : true") != std::string::npos);
}

TEST_CASE("verilog: exact function and one path an arc") {
    auto cell = andnand();
    const auto data = ch::decode(cell, kTyp, settled_results(cell, kTyp));
    const std::string text = ch::verilog(data, "typ");
    CHECK(text.find("assign Y = !((A & C) | (B & D & (A | C)));") != std::string::npos);
    std::size_t paths = 0;
    for (auto at = text.find(" => "); at != std::string::npos; at = text.find(" => ", at + 1)) ++paths;
    CHECK_EQ(paths, std::size_t{4});
    for (const char* path : {"(A => Y)", "(C => Y)", "(B => Z)", "(D => Z)"}) CHECK(text.find(path) != std::string::npos);
    CHECK_THROWS(ch::verilog_expression("A'"));
}

TEST_CASE("library cell: ports, pairs and area from the drawn layout") {
    const auto cell = ch::library_cell("zr_d2ra_andnand2_1", ZURAD_SOURCE_DIR "/cells");
    CHECK_EQ(cell.pairs.size(), std::size_t{2});
    CHECK_NEAR(cell.area_um2, 36.288, 1e-9);
    for (const auto& entry : zurad::cells::library()) {
        CHECK(ch::library_cell(entry.name, ZURAD_SOURCE_DIR "/cells").dont_use);
    }
    CHECK_THROWS(ch::library_cell("nokit_cell", ZURAD_SOURCE_DIR "/cells"));
    CHECK_THROWS(ch::kit_cell("sg13g2_nor2_1", "/dev/null"));
}

// -----------------------------------------------------------------------------
// Fill cells
// -----------------------------------------------------------------------------
TEST_CASE("library cell: the fill is a filler with its drawn area and no signal") {
    const auto fill = ch::library_cell("zr_fill_dh_1", ZURAD_SOURCE_DIR "/cells");
    CHECK(fill.filler);
    CHECK(fill.dont_use);
    CHECK(fill.inputs.empty() && fill.outputs.empty());
    CHECK_NEAR(fill.area_um2, 0.48 * 7.56, 1e-9);
    CHECK(!ch::library_cell("zr_maj3_2", ZURAD_SOURCE_DIR "/cells").filler);
}

TEST_CASE("library cell: a fill schematic with a signal port or a device is refused") {
    const fs::path folder = fs::temp_directory_path() / ("zurad_fill_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::ofstream(folder / "zr_fill_dh_1.spice") << ".subckt zr_fill_dh_1 A VDD VSS\n.ends zr_fill_dh_1\n";
    CHECK_THROWS_WITH(ch::library_cell("zr_fill_dh_1", folder), "a fill cell has no signal ports");

    std::ofstream(folder / "zr_fill_dh_1.spice")
        << ".subckt zr_fill_dh_1 VDD VSS\nXMN1 VSS VSS VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1\n.ends zr_fill_dh_1\n";
    CHECK_THROWS_WITH(ch::library_cell("zr_fill_dh_1", folder), "no device rows, but");

    fs::remove(folder / "zr_fill_dh_1.spice");
    CHECK_THROWS(ch::library_cell("zr_fill_dh_1", folder));
    fs::remove_all(folder);
}

// as the kit's Liberty gives sg13g2_fill_1, with the cell's own area
TEST_CASE("liberty: a fill cell as the kit writes its fill") {
    const auto fill = ch::library_cell("zr_fill_dh_1", ZURAD_SOURCE_DIR "/cells");
    const auto cell = majority();
    const std::string text = ch::liberty({ch::decode(cell, kTyp, settled_results(cell, kTyp)), ch::CellData{fill, {}, {}, {}, {}}}, kTyp);
    const std::string group = "  cell (zr_fill_dh_1) {\n"
                              "    area : 3.6288;\n"
                              "    cell_footprint : \"fill\";\n"
                              "    cell_leakage_power : 0;\n"
                              "    dont_touch : true;\n"
                              "    dont_use : true;\n"
                              "    is_filler_cell : true;\n"
                              "  }\n}\n";
    CHECK(text.size() > group.size());
    CHECK_EQ(text.substr(text.size() - group.size()), group);
    CHECK_EQ(text.find("is_filler_cell"), text.rfind("is_filler_cell"));
    CHECK(text.find("cell (zr_maj3_1)") < text.find("cell (zr_fill_dh_1)"));
    CHECK(text.find("pin (X)") < text.find("cell (zr_fill_dh_1)"));
    CHECK(text.find("cell_footprint") > text.find("cell (zr_fill_dh_1)"));
}

TEST_CASE("verilog: a fill cell is an empty module") {
    const auto fill = ch::library_cell("zr_fill_dh_1", ZURAD_SOURCE_DIR "/cells");
    CHECK_EQ(ch::verilog(ch::CellData{fill, {}, {}, {}, {}}, "typ"),
             std::string("// Generated by zurad char; a fill cell, which has no logic. Do not edit.\n"
                         "`timescale 1ns/1ps\n"
                         "`celldefine\n"
                         "module zr_fill_dh_1 ();\n"
                         "endmodule\n"
                         "`endcelldefine\n"));
}

// A fill has no netlist to read, and a cell beside it still needs its own.
TEST_CASE("characterise: a fill runs no deck, a cell without its netlist fails") {
    if (std::getenv("PDK_ROOT") == nullptr) throw zurad::test::Failure("PDK_ROOT is not set");
    const fs::path folder = fs::temp_directory_path() / ("zurad_fill_runs_" + std::to_string(::getpid()));
    ch::Plan plan;
    plan.cells = {ch::library_cell("zr_fill_dh_1", ZURAD_SOURCE_DIR "/cells")};
    plan.corners = {kTyp};
    plan.extracted = folder / "absent";
    plan.runs = folder / "runs";

    std::ostringstream log;
    const auto data = ch::characterise(plan, log);
    CHECK_EQ(data.size(), std::size_t{1});
    CHECK_EQ(data.front().size(), std::size_t{1});
    CHECK(data.front().front().cell.filler);
    CHECK(data.front().front().timing.empty() && data.front().front().leakage.empty());
    CHECK(log.str().find("zurad char: 0 ngspice runs") != std::string::npos);

    plan.cells.push_back(ch::library_cell("zr_maj3_2", ZURAD_SOURCE_DIR "/cells"));
    CHECK_THROWS_WITH(ch::characterise(plan, log), "no extracted netlist");
    fs::remove_all(folder);
}

// -----------------------------------------------------------------------------
// Kit cells of the reference Liberty
// -----------------------------------------------------------------------------
TEST_CASE("kit cell: the kit's pins and functions, and an unknown cell refused") {
    if (std::getenv("PDK_ROOT") == nullptr) throw zurad::test::Failure("PDK_ROOT is not set");
    const fs::path folder = fs::temp_directory_path() / ("zurad_kit_cells_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    auto netlist = [&](const std::string& name, const std::string& ports) {
        const fs::path path = folder / (name + ".spice");
        std::ofstream(path) << ".subckt " << name << " " << ports << "\n.ends\n";
        return path;
    };

    CHECK_EQ(ch::kit_cells().size(), std::size_t{3});
    const auto and2 = ch::kit_cell("sg13g2_and2_1", netlist("sg13g2_and2_1", "X A B VDD VSS"));
    const auto nand2 = ch::kit_cell("sg13g2_nand2_1", netlist("sg13g2_nand2_1", "Y A B VDD VSS"));
    const auto inv = ch::kit_cell("sg13g2_inv_1", netlist("sg13g2_inv_1", "Y A VDD VSS"));
    CHECK_EQ(and2.outputs.front().name, std::string("X"));
    CHECK(and2.inputs.size() == 2 && and2.inputs[0] == "A" && and2.inputs[1] == "B");
    CHECK(inv.inputs.size() == 1 && inv.inputs[0] == "A");
    CHECK(!and2.dont_use && !nand2.dont_use && !inv.dont_use);
    CHECK(and2.area_um2 > 0 && nand2.area_um2 > 0 && inv.area_um2 > 0);
    for (const bool a : {false, true}) {
        ch::Levels levels;
        levels["A"] = a;
        CHECK_EQ(inv.outputs.front().function(levels), !a);
        for (const bool b : {false, true}) {
            levels["B"] = b;
            CHECK_EQ(and2.outputs.front().function(levels), a && b);
            CHECK_EQ(nand2.outputs.front().function(levels), !(a && b));
        }
    }

    // refused by name, though its netlist reads
    CHECK_THROWS_WITH(ch::kit_cell("sg13g2_nor2_1", netlist("sg13g2_nor2_1", "Y A B VDD VSS")), "no function known");
    CHECK_THROWS_WITH(ch::kit_cell("zr_nand2_1", netlist("zr_nand2_1", "Y A B VDD VSS")), "no function known");
    CHECK_THROWS(ch::kit_cell("sg13g2_and2_1", netlist("sg13g2_and2_1", "Y A B VDD VSS")));
    CHECK_THROWS(ch::kit_cell("sg13g2_inv_1", folder / "absent.spice"));
    fs::remove_all(folder);
}

TEST_CASE("liberty: the reference library is named apart from the shipped one") {
    CHECK_EQ(ch::library_name(ch::Library::shipped, kTyp), std::string("zurad_typ_1p20V_25C"));
    CHECK_EQ(ch::library_name(ch::Library::kit_reference, kTyp), std::string("zurad_kitref_typ_1p20V_25C"));
    const Corner slow{"slow", "ss", 1.08, 125, "lib/zurad_slow_1p08V_125C.lib"};
    CHECK_EQ(ch::library_name(ch::Library::kit_reference, slow), std::string("zurad_kitref_slow_1p08V_125C"));

    const Corner foreign{"typ", "tt", 1.2, 25, "lib/nokit_typ_1p20V_25C.lib"};
    const Corner bare{"typ", "tt", 1.2, 25, "lib/zurad_.lib"};
    CHECK_EQ(ch::library_name(ch::Library::shipped, foreign), std::string("nokit_typ_1p20V_25C"));
    CHECK_THROWS(ch::library_name(ch::Library::kit_reference, foreign));
    CHECK_THROWS(ch::library_name(ch::Library::kit_reference, bare));

    const auto cell = majority();
    const auto data = ch::decode(cell, kTyp, settled_results(cell, kTyp));
    const std::string text = ch::liberty({data}, kTyp, ch::Library::kit_reference);
    CHECK(text.find("library (zurad_kitref_typ_1p20V_25C)") != std::string::npos);
    CHECK(text.find("operating_conditions (zurad_kitref_typ_1p20V_25C)") != std::string::npos);
    CHECK(text.find("default_operating_conditions : zurad_kitref_typ_1p20V_25C;") != std::string::npos);
    CHECK(text.find("ZURAD single-event-tolerant cells") == std::string::npos);
    CHECK(ch::liberty({data}, kTyp).find("ZURAD single-event-tolerant cells") != std::string::npos);
}

// -----------------------------------------------------------------------------
// Truth tables
// -----------------------------------------------------------------------------
namespace {

Result truth_result(const zurad::logic::TruthCell& cell, double vdd) {
    const auto model = zurad::logic::model_table(cell);
    Result result{"truth", {}, {}};
    std::size_t j = 0;
    for (const auto& [point, outputs] : model.rows) {
        for (int start = 0; start < 2; ++start) {
            const std::string k = std::to_string(2 * j + static_cast<std::size_t>(start));
            result.figures["y_" + k] = outputs.y == '1' ? vdd : 0;
            result.figures["z_" + k] = outputs.z == '1' ? vdd : 0;
        }
        ++j;
    }
    return result;
}

}  // namespace

TEST_CASE("truth: model rails read clean, one point past 10% does not") {
    const auto cell = zurad::logic::truth_cell("zr_d2ra_andnand2_1", ZURAD_SOURCE_DIR "/cells");
    const double vdd = 1.08;
    auto clean = truth_result(cell, vdd);
    auto truth = zurad::logic::read_truth(cell, clean, vdd);
    CHECK_EQ(truth.points_off_rail, 0);
    CHECK(truth.findings.empty());

    // point 0101 (index 5) gives Y = 1, Z = 0; its Z after the high start sits just inside and just past 10%
    clean.figures["z_11"] = 0.0999 * vdd;
    CHECK_EQ(zurad::logic::read_truth(cell, clean, vdd).points_off_rail, 0);
    clean.figures["z_11"] = 0.1001 * vdd;
    truth = zurad::logic::read_truth(cell, clean, vdd);
    CHECK_EQ(truth.points_off_rail, 1);
    CHECK_EQ(truth.findings.size(), std::size_t{1});
    CHECK_EQ(truth.findings.front().point, std::string("0101"));

    auto missing = truth_result(cell, vdd);
    missing.figures.erase("y_0");
    CHECK_THROWS(zurad::logic::read_truth(cell, missing, vdd));
}

TEST_CASE("truth: a swapped pair reads complementary and wrong") {
    const auto cell = zurad::logic::truth_cell("zr_d2ra_andnand2_1", ZURAD_SOURCE_DIR "/cells");
    const double vdd = 1.2;
    auto swapped = truth_result(cell, vdd);
    // 1010 (index 10) is Y Z = 0 1; the labels exchanged give it 0110's 1 0
    for (const char* k : {"20", "21"}) {
        swapped.figures[std::string("y_") + k] = vdd;
        swapped.figures[std::string("z_") + k] = 0;
    }
    const auto truth = zurad::logic::read_truth(cell, swapped, vdd);
    CHECK_EQ(truth.points_off_rail, 1);
    CHECK(!truth.findings.empty());
    CHECK_THROWS(zurad::logic::truth_cell("zr_maj3_1", ZURAD_SOURCE_DIR "/cells"));
}

TEST_CASE("truth: the and-nand read as OR-NOR through (B, A, D, C)") {
    const auto cell = zurad::logic::truth_cell("zr_d2ra_andnand2_1", ZURAD_SOURCE_DIR "/cells");
    const auto& readings = zurad::cells::find("zr_d2ra_andnand2_1").readings;
    CHECK_EQ(readings.size(), std::size_t{1});
    const auto or_nor = zurad::logic::reading_of(cell, readings.front());
    CHECK_EQ(zurad::logic::label(or_nor), std::string("zr_d2ra_andnand2_1/or_nor"));
    CHECK(or_nor.inputs == (std::vector<std::string>{"B", "A", "D", "C"}));

    // a = 1, c = 0 drives B = 1, A = 0, D = 0, C = 1: Y = a + c = 1, Z = 0
    const auto model = zurad::logic::model_table(or_nor);
    CHECK_EQ(model.rows.at("1001").y, '1');
    CHECK_EQ(model.rows.at("1001").z, '0');
    CHECK_EQ(model.rows.at("0101").y, '0');
    CHECK_EQ(model.rows.at("0101").z, '1');

    const double vdd = 1.2;
    auto clean = truth_result(or_nor, vdd);
    CHECK(zurad::logic::read_truth(or_nor, clean, vdd).findings.empty());

    // the AND function held to the exchanged table, and the exchange read as AND
    zurad::cells::Reading sense = readings.front();
    sense.correct = "B|D";
    CHECK(!zurad::logic::read_truth(zurad::logic::reading_of(cell, sense), clean, vdd).findings.empty());
    const zurad::cells::Reading plain{"or_nor", {"A", "B", "C", "D"}, "!(A|C)"};
    const auto unexchanged = zurad::logic::reading_of(cell, plain);
    CHECK(!zurad::logic::read_truth(unexchanged, truth_result(cell, vdd), vdd).findings.empty());
}

TEST_CASE("truth: a reading that misses or repeats an input is refused") {
    const auto cell = zurad::logic::truth_cell("zr_d2ra_andnand2_1", ZURAD_SOURCE_DIR "/cells");
    for (const std::vector<std::string>& inputs :
         {std::vector<std::string>{"B", "A", "D"}, {"B", "A", "D", "D"}, {"B", "A", "D", "C", "E"}, {"B", "A", "D", "X"}}) {
        CHECK_THROWS(zurad::logic::reading_of(cell, zurad::cells::Reading{"or_nor", inputs, "!(B|D)"}));
    }
    CHECK_THROWS(zurad::logic::reading_of(cell, zurad::cells::Reading{"or_nor", {"B", "A", "D", "C"}, ""}));
    CHECK_THROWS(zurad::logic::reading_of(cell, zurad::cells::Reading{"or_nor", {"B", "A", "D", "C"}, "!(A|D)"}));
}
