// =============================================================================
// test_strike.cpp : strike nodes, classifier, search and figures
// =============================================================================
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "strike/strike.hpp"

namespace sk = zurad::strike;
namespace st = zurad::study;
namespace fs = std::filesystem;

namespace {

const zurad::spice::Corner kTyp{"typ", "tt", 1.2, 25, "lib/zurad_typ_1p20V_25C.lib"};
const fs::path kCases = fs::path(ZURAD_SOURCE_DIR) / "tests/cases/strike";

// the strike sweep's rows after the study's
constexpr const char* kRowsAfterStudy = "tmr_2 d2ra_xorxnor";

// a NAND2 as extracted, with a coupling capacitor
const char* const kNand =
    "* extracted\n"
    ".subckt zr_nand2_1 A B Y VDD VSS\n"
    "X0 n1 B VSS VSS sg13_lv_nmos ad=0.198p w=0.72u l=0.13u\n"
    "X1 Y A n1 VSS sg13_lv_nmos w=0.72u l=0.13u\n"
    "X2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
    "X3 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u\n"
    "Cw0 A n1 1e-17\n"
    ".ends zr_nand2_1\n";

const char* const kInverter =
    ".subckt zr_inv3_1 A Y VDD VSS\n"
    "X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
    "X1 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
    ".ends zr_inv3_1\n";

sk::Waves recorded(const std::string& outcome) { return sk::read_waves(kCases / (outcome + ".txt")); }

sk::Watch watch(bool dual_rail, bool y_high) {
    sk::Watch result;
    result.dual_rail = dual_rail;
    result.y_high = y_high;
    result.vdd = 1.2;
    return result;
}

// Y steady low and Z steady high; each dips to its level between 0.5 and 1.5 ns
struct Pulse {
    double y = 0;
    double z = 1.2;
};

sk::Outcome synthetic(bool dual_rail, Pulse peak, double from_ns = 0.5, double to_ns = 1.5) {
    std::vector<double> time, y, z;
    for (int k = 0; k <= 340; ++k) {
        const double t = k * 0.01;
        const bool inside = t >= from_ns && t <= to_ns;
        time.push_back(t * 1e-9);
        y.push_back(inside ? peak.y : 0.0);
        z.push_back(inside ? peak.z : 1.2);
    }
    return sk::classify(time, y, z, watch(dual_rail, false));
}

// a finished search from the outcome at each rung and at each asked charge
sk::Search searched(bool dual_rail, sk::Outcome (*outcome)(double)) {
    sk::Search search(dual_rail);
    for (int round = 0; round < 20 && !search.done(); ++round) {
        for (const double charge : search.next()) search.record(charge, outcome(charge));
    }
    return search;
}

sk::CaseResult result(const st::Row& row, double critical_fc) {
    sk::CaseResult made;
    made.row = &row;
    made.corner = "typ";
    made.strike = {"nand", "zr_nand2_1", "Y", "n", sk::Sense::p};
    made.search = sk::Search(false);
    for (const double rung : sk::kLadderFc) {
        made.search.record(rung, rung >= critical_fc ? sk::Outcome::undetected : sk::Outcome::masked);
    }
    while (!made.search.done()) {
        for (const double charge : made.search.next()) {
            made.search.record(charge, charge >= critical_fc ? sk::Outcome::undetected : sk::Outcome::masked);
        }
    }
    return made;
}

}  // namespace

// ---- injection --------------------------------------------------------------------
TEST_CASE("strike source integrates to its charge, leaving an n node and entering a p node") {
    const std::string n = sk::injection("istrike", "k0_y", sk::Sense::n, 5, 0.2);
    const std::string p = sk::injection("istrike", "k0_y", sk::Sense::p, 5, 0.2);
    static const std::regex source(R"(^istrike (\S+) (\S+) exp\(0 (\S+) 0\.2n (\S+)p 0\.2n (\S+)p\)\n$)");
    std::smatch match;
    CHECK(std::regex_match(n, match, source));
    CHECK_EQ(match[1].str(), std::string("k0_y"));
    CHECK_EQ(match[2].str(), std::string("0"));
    // (i2 - i1) * (tau2 - tau1) of the EXP source is the charge
    const double peak = std::stod(match[3].str());
    const double rise = std::stod(match[4].str()) * 1e-12;
    const double fall = std::stod(match[5].str()) * 1e-12;
    CHECK_NEAR(peak * (fall - rise) * 1e15, 5.0, 1e-6);
    CHECK_NEAR(rise, st::kTau2Ps * 1e-12, 1e-18);
    CHECK_NEAR(fall, st::kTau1Ps * 1e-12, 1e-18);
    CHECK(std::regex_match(p, match, source));
    CHECK_EQ(match[1].str(), std::string("0"));
    CHECK_EQ(match[2].str(), std::string("k0_y"));
    CHECK_THROWS(sk::injection("istrike", "k0_y", sk::Sense::n, 0, 0.2));
}

// ---- extracted netlists -------------------------------------------------------------
TEST_CASE("strike nodes are the diffusion nets with their senses, supplies left out") {
    const auto netlist = sk::parse_extracted(kNand, "zr_nand2_1", "nand.spice");
    CHECK_EQ(netlist.devices, 4);
    CHECK_EQ(netlist.nodes.size(), std::size_t(2));
    CHECK_EQ(netlist.nodes[0].net, std::string("n1"));
    CHECK(netlist.nodes[0].n && !netlist.nodes[0].p);
    CHECK_EQ(netlist.nodes[1].net, std::string("Y"));
    CHECK(netlist.nodes[1].n && netlist.nodes[1].p);

    const std::string wrapper = sk::strike_subckt(netlist);
    CHECK(wrapper.find(".subckt zr_nand2_1__strike A B Y VDD VSS n1\n") != std::string::npos);
    CHECK(wrapper.find("Cw0 A n1 1e-17\n") != std::string::npos);
    CHECK(wrapper.find(".ends zr_nand2_1__strike\n") != std::string::npos);
}

TEST_CASE("strike netlist reader refuses a missing cell, a short device line and no device") {
    CHECK_THROWS_WITH(sk::parse_extracted(kNand, "zr_maj3_1", "nand.spice"), "no .subckt zr_maj3_1");
    CHECK_THROWS_WITH(sk::parse_extracted(".subckt c A VDD VSS\nX0 A VSS VSS\n.ends\n", "c", "short.spice"),
                      "short.spice:2");
    CHECK_THROWS_WITH(sk::parse_extracted(".subckt c A VDD VSS\nC0 A VSS 1f\n.ends\n", "c", "empty.spice"), "no MOS");
    CHECK_THROWS_WITH(sk::parse_extracted(".subckt c A VDD VSS\nX0 A A VSS VSS res\n.ends\n", "c", "res.spice"),
                      "no MOS model");
    CHECK_THROWS_WITH(sk::read_extracted("/nonexistent/zr_nand2_1.spice", "zr_nand2_1"), "no extracted netlist");
}

TEST_CASE("strike cases of the TMR row strike each row net once and each inner node per instance") {
    std::map<std::string, sk::Extracted> netlists{
        {"zr_nand2_1", sk::parse_extracted(kNand, "zr_nand2_1", "nand.spice")},
        {"zr_inv3_1", sk::parse_extracted(kInverter, "zr_inv3_1", "inv.spice")},
    };
    st::Row row = st::find_row("filter_short");
    row.instances.erase(row.instances.begin() + 1);  // the filter, whose netlist is not given here
    row.instances[1].pins["A"] = "n";                // the inverter reads the NAND
    const auto cases = sk::cases_of(row, netlists);
    std::vector<std::string> labels;
    for (const auto& strike : cases) labels.push_back(strike.net + " " + sk::sense_name(strike.sense));
    const std::vector<std::string> expected{"nand__n1 n", "n n", "n p", "z n", "z p"};
    CHECK_EQ(labels.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k) CHECK_EQ(labels[k], expected[k]);

    // a port of the cell with no row net is a missing node
    row.instances[1].pins.erase("Y");
    CHECK_THROWS_WITH(sk::cases_of(row, netlists), "port Y of inverter has no net in the row");
    netlists.erase("zr_inv3_1");
    CHECK_THROWS_WITH(sk::cases_of(row, netlists), "no extracted netlist given for zr_inv3_1");
}

// ---- waveforms --------------------------------------------------------------------
TEST_CASE("strike waveform reader refuses a garbled ngspice output") {
    const auto good = sk::parse_waves("* note\n time k0_y k0_z\n 0 0 1.2\n 1e-9 0.1 1.1\n", "good");
    CHECK_EQ(good.time.size(), std::size_t(2));
    CHECK_NEAR(good.at("k0_z", "good")[1], 1.1, 1e-12);
    CHECK_THROWS_WITH(good.at("k1_y", "good"), "no waveform of k1_y");
    CHECK_THROWS_WITH(sk::parse_waves("", "empty"), "no header");
    CHECK_THROWS_WITH(sk::parse_waves(" v k0_y\n 0 0\n", "scale"), "not time");
    CHECK_THROWS_WITH(sk::parse_waves(" time k0_y\n", "rows"), "no sample");
    CHECK_THROWS_WITH(sk::parse_waves(" time k0_y k0_z\n 0 0 1.2\n 1e-9 0.1\n", "short"), "short:3");
    CHECK_THROWS_WITH(sk::parse_waves(" time k0_y k0_z\n 0 0 1.2\n 1e-9 0.1 1.1x\n", "garbled"), "cannot read '1.1x'");
    CHECK_THROWS_WITH(sk::parse_waves(" time k0_y k0_z\n 0 0 nan\n", "nan"), "cannot read 'nan'");
    CHECK_THROWS_WITH(sk::parse_waves(" time k0_y\n 1e-9 0\n 0 0\n", "back"), "time does not increase");
    CHECK_THROWS_WITH(sk::parse_waves(" time k0_y k0_y\n 0 0 0\n", "twice"), "appears twice");
    CHECK_THROWS_WITH(sk::read_waves("/nonexistent/waves.txt"), "no waveform file");
}

// ---- classifier on recorded waveforms ----------------------------------------------------
TEST_CASE("strike classifier reads each recorded outcome of the D2RA cell and the kit AND2") {
    for (const auto& [name, expected] : {std::pair{"masked", sk::Outcome::masked},
                                         std::pair{"detected", sk::Outcome::detected},
                                         std::pair{"undetected", sk::Outcome::undetected}}) {
        const auto waves = recorded(name);
        const auto outcome = sk::classify(waves.time, waves.at("k0_y", name), waves.at("k0_z", name), watch(true, false));
        CHECK_EQ(std::string(sk::outcome_name(outcome)), std::string(sk::outcome_name(expected)));
    }
    const auto single = recorded("single");
    CHECK(sk::classify(single.time, single.at("k0_y", "single"), single.at("k0_z", "single"), watch(false, false)) ==
          sk::Outcome::undetected);
    const auto masked = recorded("masked");
    CHECK(sk::classify(masked.time, masked.at("k0_y", "masked"), masked.at("k0_z", "masked"), watch(false, false)) ==
          sk::Outcome::masked);
}

TEST_CASE("strike classifier turns on a pair just past VDD/2, in each sense") {
    const double half = 0.6;
    CHECK(synthetic(true, {0, half + 0.001}) == sk::Outcome::masked);
    CHECK(synthetic(true, {0, half - 0.001}) == sk::Outcome::detected);
    CHECK(synthetic(true, {half - 0.001, 1.2}) == sk::Outcome::masked);
    CHECK(synthetic(true, {half + 0.001, 1.2}) == sk::Outcome::detected);
    CHECK(synthetic(true, {half + 0.001, half + 0.001}) == sk::Outcome::detected);
    CHECK(synthetic(true, {half + 0.001, half - 0.001}) == sk::Outcome::undetected);
    CHECK(synthetic(false, {0, half + 0.001}) == sk::Outcome::masked);
    CHECK(synthetic(false, {0, half - 0.001}) == sk::Outcome::undetected);
    CHECK(synthetic(false, {half + 0.001, 1.2}) == sk::Outcome::undetected);

    // Y high and Z low: the same distances the other way round
    std::vector<double> time{0, 0.4e-9, 0.5e-9, 1.5e-9, 3.4e-9};
    std::vector<double> y{1.2, 1.2, half - 0.001, 1.2, 1.2};
    std::vector<double> z{0, 0, half + 0.001, 0, 0};
    CHECK(sk::classify(time, y, z, watch(true, true)) == sk::Outcome::undetected);
    y[2] = half + 0.001;
    CHECK(sk::classify(time, y, z, watch(true, true)) == sk::Outcome::detected);
}

TEST_CASE("strike classifier needs the pair wrong at one time, and watches only its window") {
    // Y wrong from 0.5 to 0.8 ns and Z wrong from 1.0 to 1.3 ns: equal, never both wrong
    std::vector<double> time, y, z;
    for (int k = 0; k <= 340; ++k) {
        const double t = k * 0.01;
        time.push_back(t * 1e-9);
        y.push_back(t >= 0.5 && t <= 0.8 ? 1.2 : 0.0);
        z.push_back(t >= 1.0 && t <= 1.3 ? 0.0 : 1.2);
    }
    CHECK(sk::classify(time, y, z, watch(true, false)) == sk::Outcome::detected);

    // wrong only after the window closes at 3.2 ns
    CHECK(synthetic(true, {1.2, 0}, 3.25, 3.35) == sk::Outcome::masked);
    CHECK(synthetic(true, {1.2, 0}, 3.15, 3.35) == sk::Outcome::undetected);
}

TEST_CASE("strike classifier refuses an output off its rail at the strike and a short waveform") {
    CHECK_THROWS_WITH(synthetic(true, {1.2, 0}, 0.1, 0.3), "not steady");

    // 10% of 1.2 V off the rail at the strike, just inside and just past
    std::vector<double> time{0, 0.2e-9, 3.4e-9};
    std::vector<double> y{0.119, 0.119, 0.119}, z{1.2, 1.2, 1.2};
    CHECK(sk::classify(time, y, z, watch(true, false)) == sk::Outcome::masked);
    y = {0.121, 0.121, 0.121};
    CHECK_THROWS_WITH(sk::classify(time, y, z, watch(true, false)), "Y is 0.121 V at the strike");
    y = {0, 0, 0};
    z = {1.079, 1.079, 1.079};
    CHECK_THROWS_WITH(sk::classify(time, y, z, watch(true, false)), "Z is 1.079 V at the strike");

    time = {0, 1e-9, 2e-9};
    z = {1.2, 1.2, 1.2};
    CHECK_THROWS_WITH(sk::classify(time, y, z, watch(true, false)), "before the watched");
    CHECK_THROWS(sk::classify({0}, {0}, {1.2}, watch(true, false)));
}

// ---- search -----------------------------------------------------------------------
TEST_CASE("strike search bisects from the ladder to within 2% of the critical charge") {
    const auto search = searched(false, [](double q) { return q >= 42.0 ? sk::Outcome::undetected : sk::Outcome::masked; });
    CHECK(search.done());
    CHECK_EQ(search.trials().size(), std::size_t(7 + sk::kRounds));
    CHECK(search.critical_fc().has_value());
    CHECK(*search.critical_fc() >= 42.0);
    CHECK(*search.critical_fc() < 42.0 * 1.02);
    CHECK_NEAR(*search.undetected_fc(), *search.critical_fc(), 1e-12);
    CHECK(!search.non_monotonic());
}

TEST_CASE("strike search on a dual-rail row bisects the undetected charge apart") {
    const auto search = searched(true, [](double q) {
        if (q >= 500.0) return sk::Outcome::undetected;
        return q >= 20.0 ? sk::Outcome::detected : sk::Outcome::masked;
    });
    CHECK(*search.critical_fc() >= 20.0 && *search.critical_fc() < 20.0 * 1.02);
    CHECK(*search.undetected_fc() >= 500.0 && *search.undetected_fc() < 500.0 * 1.02);
    CHECK_EQ(search.trials().size(), std::size_t(7 + 2 * sk::kRounds));

    // one bracket for both: a copy a round serves the two
    const auto shared = searched(true, [](double q) { return q >= 42.0 ? sk::Outcome::undetected : sk::Outcome::masked; });
    CHECK_EQ(shared.trials().size(), std::size_t(7 + sk::kRounds));
}

TEST_CASE("strike search ends at the ladder when masked throughout or unmasked at the first rung") {
    const auto masked = searched(true, [](double) { return sk::Outcome::masked; });
    CHECK_EQ(masked.trials().size(), std::size_t(7));
    CHECK(!masked.critical_fc().has_value());
    CHECK_EQ(sk::charge_text(masked.critical_fc(), false), std::string("none up to 1000 fC"));

    const auto floor = searched(false, [](double) { return sk::Outcome::undetected; });
    CHECK_EQ(floor.trials().size(), std::size_t(7));
    CHECK(floor.at_floor(floor.critical_fc()));
    CHECK_EQ(sk::charge_text(floor.critical_fc(), true), std::string("<= 1"));
}

TEST_CASE("strike search reports a case that improves at a higher charge") {
    // detected at 30 fC, masked again at 100 fC and above
    const auto search = searched(true, [](double q) {
        return q >= 25.0 && q < 80.0 ? sk::Outcome::detected : sk::Outcome::masked;
    });
    CHECK(search.non_monotonic());
    CHECK(*search.critical_fc() >= 25.0 && *search.critical_fc() < 25.0 * 1.02);
    CHECK(!search.undetected_fc().has_value());

    sk::Search unasked(false);
    CHECK_THROWS_WITH(unasked.record(2, sk::Outcome::masked), "not asked for");

    // a rung given twice would end the ladder with one rung missing
    unasked.record(3, sk::Outcome::masked);
    CHECK_THROWS_WITH(unasked.record(3, sk::Outcome::masked), "not asked for");
    CHECK_EQ(unasked.trials().size(), std::size_t(1));
}

// ---- row figures ----------------------------------------------------------------------
TEST_CASE("strike figures take the least charge of unequal cases in either order") {
    const st::Row& row = st::find_row("tmr");
    for (const bool low_first : {true, false}) {
        std::vector<sk::CaseResult> results{result(row, low_first ? 20 : 200), result(row, low_first ? 200 : 20)};
        results.push_back(result(row, 5000));  // masked up to the top
        const auto summary = sk::summarise(row, kTyp, results);
        CHECK_EQ(summary.cases, 3);
        CHECK(*summary.worst_critical_fc >= 20 && *summary.worst_critical_fc < 20 * 1.02);
        CHECK(*summary.least_undetected_fc >= 20 && *summary.least_undetected_fc < 20 * 1.02);
        CHECK_EQ(summary.undetected.size(), std::size_t(2));
        CHECK(*summary.undetected.front()->search.undetected_fc() < 21);
    }

    std::vector<sk::CaseResult> open{result(row, 20)};
    open.front().search = sk::Search(false);
    CHECK_THROWS_WITH(sk::summarise(row, kTyp, open), "is not done");
    CHECK_THROWS_WITH(sk::summarise(row, kTyp, {}), "no strike case");
}

TEST_CASE("strike summary is read back only from a full sweep") {
    const fs::path folder = fs::temp_directory_path() / "zurad_strike_summary";
    fs::create_directories(folder);
    const std::string header =
        "corner,row,cases,worst_critical_fc,least_undetected_fc,undetected,non_monotonic,tau1_ps,tau2_ps,scope,commit\n";
    auto written = [&](const std::string& name, const std::string& text) {
        std::ofstream(folder / name) << text;
        return folder / name;
    };
    const auto figures =
        sk::read_summary(written("full.csv", header + "typ,d2ra,52,53.75,none up to 1000 fC,0,0,200,50,full,abc\n"));
    CHECK_EQ(figures.at("typ").at("d2ra").worst_critical, std::string("53.75"));
    CHECK_EQ(figures.at("typ").at("d2ra").least_undetected, std::string("none up to 1000 fC"));
    CHECK_THROWS_WITH(sk::read_summary(written("smoke.csv", header + "typ,d2ra,13,53.75,none,0,0,200,50,smoke,abc\n")),
                      "not the full sweep");
    CHECK_THROWS_WITH(sk::read_summary(written("tau.csv", header + "typ,d2ra,13,53.75,none,0,0,100,50,full,abc\n")),
                      "other time constants");
    CHECK_THROWS_WITH(sk::read_summary(written("short.csv", header + "typ,d2ra,13\n")), "expected 11 fields");
    CHECK_THROWS_WITH(sk::read_summary(written("count.csv", header + "typ,d2ra,13,5,none,x,0,200,50,full,abc\n")),
                      "bad undetected count");
    CHECK_THROWS_WITH(sk::read_summary(written("other.csv", "corner,row\n")), "not a strike summary");
    CHECK_THROWS_WITH(sk::read_summary(written("empty.csv", header)), "no row");
    CHECK_THROWS(sk::read_summary(folder / "missing.csv"));
    fs::remove_all(folder);
}

// ---- decks and their reading ---------------------------------------------------------------
TEST_CASE("strike deck holds a row copy a case with ideal inputs, and its reading names a missing node") {
    const std::map<std::string, sk::Extracted> netlists{
        {"zr_nand2_1", sk::parse_extracted(kNand, "zr_nand2_1", "nand.spice")},
    };
    st::Row row;
    row.id = "nand";
    row.title = "nand alone";
    row.instances = {{"nand", "zr_nand2_1", {{"A", "a"}, {"B", "c"}, {"Y", "y"}}}};
    const auto cases = sk::cases_of(row, netlists);
    CHECK_EQ(cases.size(), std::size_t(3));
    const std::vector<sk::Copy> copies{{&cases[0], 3}, {&cases[2], 30}};
    const auto job = sk::round_job("strike_nand", row, kTyp, {1, 0}, copies, netlists);
    const std::string& deck = job.deck;
    CHECK(deck.rfind("* zurad strike: nand alone at typ, a=1 c=0, 2 copies\n", 0) == 0);
    CHECK(deck.find("vin_a in_a 0 1.2\n") != std::string::npos);
    CHECK(deck.find("vin_c in_c 0 0\n") != std::string::npos);
    CHECK(deck.find("xk0_nand in_a in_c k0_y vdd 0 k0_nand__n1 zr_nand2_1__strike\n") != std::string::npos);
    CHECK(deck.find("istrike_k0 k0_nand__n1 0 exp(") != std::string::npos);
    CHECK(deck.find("istrike_k1 0 k1_y exp(") != std::string::npos);
    CHECK(deck.find("cload_k1_z k1_z 0 0.0234p\n") != std::string::npos);
    CHECK(deck.find("wrdata waves.txt all\n") != std::string::npos);

    const auto waves = sk::parse_waves(" time k0_y k0_z\n 0 1.2 0\n 4e-9 1.2 0\n", "waves");
    CHECK_THROWS_WITH(sk::read_round(row, kTyp, {1, 0}, copies, waves), "nand.Y p at 30 fC");
    CHECK_THROWS_WITH(sk::read_round(row, kTyp, {1, 0}, copies, waves), "no waveform of k1_y");
    CHECK_EQ(sk::read_round(row, kTyp, {1, 0}, {copies[0]}, waves).size(), std::size_t(1));
    CHECK_THROWS(sk::round_job("strike_none", row, kTyp, {1, 0}, {}, netlists));
}

TEST_CASE("strike reads both half spacings of a layout report, and refuses a report without them") {
    const fs::path folder = fs::temp_directory_path() / "zurad_strike_spacing";
    fs::create_directories(folder);
    std::ofstream(folder / "d2ra.json") << "{\n  \"cell\": \"zr_d2ra_andnand2_1\",\n"
                                           "  \"half_spacing_nm\": {\"any\": 1200, \"opposite_polarity\": 2940},\n}\n";
    std::ofstream(folder / "nand.json") << "{\n  \"cell\": \"zr_nand2_1\"\n}\n";
    const auto spacing = sk::read_half_spacing(folder / "d2ra.json");
    CHECK_EQ(spacing.any_nm, 1200);
    CHECK_EQ(spacing.opposite_nm, 2940);
    CHECK_THROWS_WITH(sk::read_half_spacing(folder / "nand.json"), "no half_spacing_nm");
    CHECK_THROWS(sk::read_half_spacing(folder / "missing.json"));
    fs::remove_all(folder);
}

// ---- rows of the other D2RA cells -----------------------------------------------------------
namespace {

const st::Row& strike_row(const std::string& id) {
    for (const auto& row : sk::rows()) {
        if (row.id == id) return row;
    }
    throw std::invalid_argument("no strike row " + id);
}

// a MUX2 row as the sweep builds one, apart from the library's rows
st::Row mux_row() {
    st::Row row;
    row.id = "mux";
    row.title = "D2RA MUX2";
    row.dual_rail = true;
    row.logic = st::Logic::mux;
    row.instances = {{"gate", "zr_d2ra_mux2_1",
                      {{"A", "a"}, {"B", "b"}, {"C", "c"}, {"D", "d"}, {"S", "s"}, {"T", "t"}, {"Y", "y"}, {"Z", "z"}}}};
    return row;
}

}  // namespace

TEST_CASE("strike rows: the study's first, then TMR with zr_maj3_2, then the other D2RA cells alone") {
    const auto& all = sk::rows();
    const std::size_t study_rows = st::rows().size();
    for (std::size_t i = 0; i < study_rows; ++i) CHECK_EQ(all[i].id, st::rows()[i].id);
    std::string after;
    for (std::size_t i = study_rows; i < all.size(); ++i) after += (after.empty() ? "" : " ") + all[i].id;
    CHECK_EQ(after, std::string(kRowsAfterStudy));

    const auto& strong = strike_row("tmr_2");
    CHECK_EQ(strong.instances.size(), st::find_row("tmr").instances.size());
    int voters = 0;
    for (const auto& instance : strong.instances) {
        CHECK(instance.cell != "zr_maj3_1");
        voters += instance.cell == "zr_maj3_2" ? 1 : 0;
    }
    CHECK_EQ(voters, 1);
    CHECK(strike_row("d2ra_xorxnor").dual_rail);
    CHECK(strike_row("d2ra_xorxnor").logic == st::Logic::xor_xnor);
}

TEST_CASE("strike states: four on an AND-NAND or XOR-XNOR row, eight with the MUX2 select") {
    CHECK_EQ(sk::states(st::find_row("d2ra")).size(), std::size_t(4));
    CHECK_EQ(sk::states(strike_row("d2ra_xorxnor")).size(), std::size_t(4));
    const auto mux_states = sk::states(mux_row());
    CHECK_EQ(mux_states.size(), std::size_t(8));
    std::set<std::string> keys;
    for (const auto& state : mux_states) keys.insert(state.key());
    CHECK_EQ(keys.size(), std::size_t(8));
    CHECK(keys.count("a1c0s1") == 1);
    CHECK_EQ((sk::State{1, 0, 1}).text(true), std::string("a=1 b=0 c=0 d=1 s=1 t=0"));
}

TEST_CASE("strike expected Y: NAND, XNOR and the MUX2's selected input, inverted") {
    const auto& xor_row = strike_row("d2ra_xorxnor");
    const auto mux = mux_row();
    const auto& and_row = st::find_row("d2ra");
    CHECK(sk::y_high(and_row, {1, 0}));
    CHECK(!sk::y_high(and_row, {1, 1}));
    CHECK(!sk::y_high(xor_row, {1, 0}));
    CHECK(!sk::y_high(xor_row, {0, 1}));
    CHECK(sk::y_high(xor_row, {1, 1}));
    CHECK(sk::y_high(xor_row, {0, 0}));

    // a = 1 and c = 0 differ, so the select decides, in either order
    CHECK(!sk::y_high(mux, {1, 0, 0}));
    CHECK(sk::y_high(mux, {1, 0, 1}));
    CHECK(sk::y_high(mux, {0, 1, 0}));
    CHECK(!sk::y_high(mux, {0, 1, 1}));
    CHECK_THROWS_WITH(sk::y_high(mux, {0, 1}), "needs its select");
}

TEST_CASE("strike deck of a MUX2 row holds the select pair, and a state without one is refused") {
    const char* const kMux =
        ".subckt zr_d2ra_mux2_1 A B C D S T Y Z VDD VSS\n"
        "X0 Y S n1 VSS sg13_lv_nmos w=0.72u l=0.13u\n"
        "X1 n1 C VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
        "X2 Z T n2 VSS sg13_lv_nmos w=0.72u l=0.13u\n"
        "X3 n2 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
        ".ends zr_d2ra_mux2_1\n";
    const std::map<std::string, sk::Extracted> netlists{
        {"zr_d2ra_mux2_1", sk::parse_extracted(kMux, "zr_d2ra_mux2_1", "mux.spice")},
    };
    const auto row = mux_row();
    const auto cases = sk::cases_of(row, netlists);
    const std::vector<sk::Copy> copies{{&cases[0], 10}};
    const auto deck = sk::round_job("strike_mux", row, kTyp, {1, 0, 1}, copies, netlists).deck;
    CHECK(deck.rfind("* zurad strike: D2RA MUX2 at typ, a=1 b=0 c=0 d=1 s=1 t=0, 1 copies\n", 0) == 0);
    CHECK(deck.find("vin_s in_s 0 1.2\n") != std::string::npos);
    CHECK(deck.find("vin_t in_t 0 0\n") != std::string::npos);
    CHECK(deck.find("xk0_gate in_a in_b in_c in_d in_s in_t k0_y k0_z vdd 0") != std::string::npos);
    CHECK_THROWS_WITH(sk::round_job("strike_mux", row, kTyp, {1, 0}, copies, netlists), "has no select");
}
