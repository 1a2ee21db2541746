// =============================================================================
// test_study.cpp : study decks, their reading and the table
// =============================================================================
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>

#include "check.hpp"
#include "spice/corner.hpp"
#include "spice/runner.hpp"
#include "study/study.hpp"

namespace st = zurad::study;
namespace fs = std::filesystem;

namespace {

const zurad::spice::Corner kTyp{"typ", "tt", 1.2, 25, "lib/zurad_typ_1p20V_25C.lib"};

// netlists that only name ports; the decks are read, never run
std::map<std::string, st::Netlist> stand_in_netlists() {
    return {
        {"sg13g2_inv_1", {"/inv.spice", {"Y", "A", "VDD", "VSS"}, 2}},
        {"sg13g2_nand2_1", {"/nand.spice", {"Y", "A", "B", "VDD", "VSS"}, 4}},
        {"sg13g2_and2_1", {"/and.spice", {"X", "A", "B", "VDD", "VSS"}, 6}},
        {"zr_d2ra_andnand2_1", {"/d2ra.spice", {"A", "B", "C", "D", "Y", "Z", "VDD", "VSS"}, 22}},
    };
}

bool rising_pin(const std::string& pin, std::size_t k) {
    const auto& event = st::events()[k];
    const bool up = event.input == "a" ? event.a == 1 : event.c == 1;
    return (pin == "b" || pin == "d") ? !up : up;
}

// Every figure of the job, as a clean run would print it: each switching
// output crosses `delay_ps` after the ramp's middle, every event draws 10 fC
// from the cells and 5 fC from the drivers, pin a takes 6 fC rising and
// 4.8 fC falling, every other pin 2.4 fC, and leakage is 1 nA (cells) and
// 0.5 nA (drivers) in every state, with 0.1 nA into every high input.
zurad::spice::Result clean_result(const zurad::spice::Job& job, double delay_ps = 100) {
    zurad::spice::Result result;
    result.name = job.name;
    const double vdd = kTyp.vdd;
    for (const auto& name : job.wanted) {
        double value = 0;
        const auto underscore = name.rfind('_');
        const std::string tail = name.substr(underscore + 1);
        const std::size_t k = tail == "start" ? 0 : static_cast<std::size_t>(std::stoi(tail));
        if (name.rfind("level_", 0) == 0) {
            const bool start = tail == "start";
            const int a = start ? 0 : st::events()[k].a;
            const int c = start ? 1 : st::events()[k].c;
            const int z = a & c;
            value = (name[6] == 'y' ? 1 - z : z) * vdd;
        } else if (name.rfind("cross_", 0) == 0) {
            value = (st::event_ns(k) + st::ramp_ns() / 2 + delay_ps * 1e-3) * 1e-9;
        } else if (name.rfind("charge_cell_", 0) == 0) {
            value = -10e-15;
        } else if (name.rfind("charge_driver_", 0) == 0) {
            value = -5e-15;
        } else if (name.rfind("pin_", 0) == 0) {
            const std::string pin = name.substr(4, 1);
            const bool up = rising_pin(pin, k);
            value = pin == "a" ? (up ? 6e-15 : -4.8e-15) : (up ? 2.4e-15 : -2.4e-15);
        } else if (name.rfind("leak_cell_", 0) == 0) {
            value = -1e-9;
        } else if (name.rfind("leak_driver_", 0) == 0) {
            value = -0.5e-9;
        } else if (name.rfind("leak_pin_", 0) == 0) {
            value = 0.1e-9;
        } else {
            throw std::runtime_error("no value for figure " + name);
        }
        result.figures[name] = value;
    }
    return result;
}

std::size_t first_switching_event(const std::string& input, bool rises) {
    for (std::size_t k = 0; k < st::events().size(); ++k) {
        const auto& event = st::events()[k];
        if (event.input == input && event.rises == rises && (input == "a" ? event.c : event.a) == 1) return k;
    }
    throw std::runtime_error("no such event");
}

template <typename Body>
std::string error_of(Body body) {
    try {
        body();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// ngspice stand-in on PATH that prints `output` and exits with 0
struct FakeNgspice {
    fs::path folder;
    std::string old_path;

    explicit FakeNgspice(const std::string& output) {
        folder = fs::temp_directory_path() / ("zurad_fake_ngspice_" + std::to_string(::getpid()));
        fs::remove_all(folder);
        fs::create_directories(folder);
        std::ofstream(folder / "output.txt") << output;
        std::ofstream(folder / "ngspice") << "#!/bin/sh\ncat " << (folder / "output.txt").string() << "\n";
        fs::permissions(folder / "ngspice", fs::perms::owner_all);
        old_path = std::getenv("PATH");
        setenv("PATH", (folder.string() + ":" + old_path).c_str(), 1);
    }
    ~FakeNgspice() {
        setenv("PATH", old_path.c_str(), 1);
        fs::remove_all(folder);
    }
};

std::string printed(const zurad::spice::Result& result) {
    std::string text;
    for (const auto& [name, value] : result.figures) {
        std::ostringstream line;
        line << name << "                  =  " << std::scientific << value << "\n";
        text += line.str();
    }
    return text;
}

}  // namespace

// ---- rows and stimulus ------------------------------------------------------------------
TEST_CASE("study rows start with the kit and use the plan's cells") {
    CHECK_EQ(st::rows().front().id, std::string("kit"));
    CHECK_EQ(st::rows().size(), std::size_t{5});
    std::vector<const st::Row*> selected;
    selected.push_back(&st::find_row("tmr"));
    const auto cells = st::cells_of(selected);
    CHECK_EQ(cells.front(), std::string("sg13g2_inv_1"));
    CHECK_EQ(cells.size(), std::size_t{4});
    CHECK_EQ(st::find_row("tmr").instances.size(), std::size_t{5});
    CHECK(!error_of([] { st::find_row("nokit"); }).empty());
}

TEST_CASE("study events visit every input state and switch the outputs four times") {
    std::set<int> states;
    int switching = 0;
    int a = 0, c = 1;
    for (const auto& event : st::events()) {
        if ((a & c) != (event.a & event.c)) ++switching;
        a = event.a;
        c = event.c;
        states.insert(2 * a + c);
    }
    CHECK_EQ(states.size(), std::size_t{4});
    CHECK_EQ(switching, 4);
}

// ---- deck -------------------------------------------------------------------------------------
TEST_CASE("study deck drives every D2RA pin through a kit inverter") {
    const auto job = st::row_job(st::find_row("d2ra"), kTyp, stand_in_netlists());
    for (const auto& pin : {"a", "b", "c", "d"}) {
        CHECK(job.deck.find(std::string("xdriver_t_") + pin + " drive_" + pin + " ramp_" + pin + " driver_t 0 sg13g2_inv_1") !=
              std::string::npos);
        CHECK(job.deck.find(std::string("vsense_") + pin + " drive_" + pin + " t_" + pin + " 0") != std::string::npos);
    }
    CHECK(job.deck.find("xt_gate t_a t_b t_c t_d t_y t_z cell_t 0 zr_d2ra_andnand2_1") != std::string::npos);
    CHECK(job.deck.find("cload_t_y t_y 0 0.0234p") != std::string::npos);
    // ramp into the driver of b rises when a rises
    CHECK(job.deck.find("vramp_b ramp_b 0 pwl(0 0 1n 0 1.161n 1.2") != std::string::npos);
    CHECK(job.deck.find("vramp_a ramp_a 0 pwl(0 1.2 1n 1.2 1.161n 0") != std::string::npos);
}

TEST_CASE("study deck refuses a cell port that the row leaves open") {
    auto netlists = stand_in_netlists();
    netlists["sg13g2_and2_1"].ports.push_back("EXTRA");
    const std::string error = error_of([&] { st::row_job(st::find_row("kit"), kTyp, netlists); });
    CHECK(error.find("port EXTRA") != std::string::npos);
}

// ---- reading: delays ---------------------------------------------------------------------------
TEST_CASE("study reads a clean run, each figure worked out beside it") {
    const auto job = st::row_job(st::find_row("kit"), kTyp, stand_in_netlists());
    const auto figures = st::decode(st::find_row("kit"), kTyp, clean_result(job, 100));
    CHECK_EQ(figures.delays.size(), std::size_t{8});
    CHECK_NEAR(figures.delay_ps, 100.0, 1e-6);

    // 15 fC at 1.2 V a event, less 1.8 nW for 4 ns, two events an input
    const double expected = 2 * (1.2 * 15 - 1.2 * 1.5e-9 * 4e-9 * 1e15);
    CHECK_NEAR(figures.energy_fj.at("a"), expected, 1e-9);
    CHECK_NEAR(figures.energy_fj.at("c"), expected, 1e-9);
    // 1.2 nW a state, and four high inputs over the four states
    CHECK_NEAR(figures.leakage_pw, 1200.0 + 1.2 * 0.1e3 * 4 / 4, 1e-6);

    // a D2RA state holds two high inputs
    const auto& d2ra = st::find_row("d2ra");
    const auto pairs = st::decode(d2ra, kTyp, clean_result(st::row_job(d2ra, kTyp, stand_in_netlists())));
    CHECK_NEAR(pairs.leakage_pw, 1200.0 + 1.2 * 0.1e3 * 2, 1e-6);

    // (6 fC / 1.2 V + 4.8 fC / 1.2 V) / 2
    CHECK_NEAR(figures.capacitance_ff.at("a"), 4.5, 1e-9);
    CHECK_NEAR(figures.capacitance_ff.at("c"), 2.0, 1e-9);
    CHECK_NEAR(figures.capacitance_ff_largest, 4.5, 1e-9);
}

TEST_CASE("study worst delay is a late rise or a late fall, whichever is slower") {
    const auto& row = st::find_row("kit");
    const auto job = st::row_job(row, kTyp, stand_in_netlists());
    const std::size_t rise_event = first_switching_event("a", false);  // y rises
    const std::size_t fall_event = first_switching_event("a", true);   // y falls
    for (const bool rise_slower : {true, false}) {
        auto result = clean_result(job, 100);
        const std::size_t slow = rise_slower ? rise_event : fall_event;
        const std::size_t fast = rise_slower ? fall_event : rise_event;
        result.figures["cross_y_" + std::to_string(slow)] = (st::event_ns(slow) + st::ramp_ns() / 2 + 0.180) * 1e-9;
        result.figures["cross_y_" + std::to_string(fast)] = (st::event_ns(fast) + st::ramp_ns() / 2 + 0.150) * 1e-9;
        const auto figures = st::decode(row, kTyp, result);
        CHECK_NEAR(figures.delay_ps, 180.0, 1e-6);
        const auto& slowest = st::worst(figures.delays);
        CHECK_EQ(slowest.output, std::string("y"));
        CHECK_EQ(slowest.output_rises, rise_slower);
    }
}

TEST_CASE("study delay just past its window fails, just inside it is read") {
    const auto& row = st::find_row("kit");
    const auto job = st::row_job(row, kTyp, stand_in_netlists());
    const std::size_t k = first_switching_event("c", true);
    const std::string key = "cross_z_" + std::to_string(k);

    auto inside = clean_result(job);
    inside.figures[key] = (st::event_ns(k + 1) - 0.001) * 1e-9;
    const auto figures = st::decode(row, kTyp, inside);
    CHECK_NEAR(figures.delay_ps, (st::kWindowNs - st::ramp_ns() / 2 - 0.001) * 1e3, 1e-3);

    auto past = clean_result(job);
    past.figures[key] = (st::event_ns(k + 1) + 0.001) * 1e-9;
    const std::string error = error_of([&] { st::decode(row, kTyp, past); });
    CHECK(error.find("z crosses VDD/2") != std::string::npos);
    CHECK(error.find("outside the window") != std::string::npos);

    auto early = clean_result(job);
    early.figures[key] = (st::event_ns(k) + st::ramp_ns() / 2 - 0.001) * 1e-9;
    CHECK(error_of([&] { st::decode(row, kTyp, early); }).find("outside the window") != std::string::npos);
}

TEST_CASE("study refuses an output beyond 10% of its rail") {
    const auto& row = st::find_row("kit");
    const auto job = st::row_job(row, kTyp, stand_in_netlists());
    auto near = clean_result(job);
    near.figures["level_y_start"] = 0.91 * kTyp.vdd;
    st::decode(row, kTyp, near);
    auto off = clean_result(job);
    off.figures["level_y_start"] = 0.89 * kTyp.vdd;
    CHECK(error_of([&] { st::decode(row, kTyp, off); }).find("beyond 10% of its rail") != std::string::npos);
}

// ---- reading: greatest energy and capacitance -----------------------------------------------------
TEST_CASE("study energy and input capacitance take the greater input in both orders") {
    const auto& row = st::find_row("kit");
    const auto job = st::row_job(row, kTyp, stand_in_netlists());
    for (const std::string heavy : {"a", "c"}) {
        auto result = clean_result(job);
        for (std::size_t k = 0; k < st::events().size(); ++k) {
            const std::string key = "charge_cell_" + std::to_string(k);
            if (st::events()[k].input == heavy && result.figures.count("cross_y_" + std::to_string(k))) {
                result.figures[key] = -20e-15;
            }
            const std::string pin = "pin_" + heavy + "_" + std::to_string(k);
            if (result.figures.count(pin)) result.figures[pin] = rising_pin(heavy, k) ? 12e-15 : -12e-15;
            const std::string light = heavy == "a" ? "c" : "a";
            const std::string other = "pin_" + light + "_" + std::to_string(k);
            if (result.figures.count(other)) result.figures[other] = rising_pin(light, k) ? 2.4e-15 : -2.4e-15;
        }
        const auto figures = st::decode(row, kTyp, result);
        CHECK(figures.energy_fj.at(heavy) > figures.energy_fj.at(heavy == "a" ? "c" : "a"));
        CHECK_NEAR(figures.energy_fj_worst, figures.energy_fj.at(heavy), 1e-12);
        CHECK_NEAR(figures.capacitance_ff_largest, 10.0, 1e-9);
        CHECK_NEAR(figures.capacitance_ff.at(heavy == "a" ? "c" : "a"), 2.0, 1e-9);
    }
}

// A run whose every input gives back more than it draws is broken, and its
// greatest energy must not read as zero.
TEST_CASE("study refuses an energy that is not above zero") {
    const auto& row = st::find_row("kit");
    const auto job = st::row_job(row, kTyp, stand_in_netlists());
    auto result = clean_result(job);
    for (auto& [name, value] : result.figures) {
        if (name.rfind("charge_", 0) == 0) value = 1e-15;
    }
    CHECK(error_of([&] { st::decode(row, kTyp, result); }).find("energy is not above zero") != std::string::npos);
}

// ---- reading: missing and bad figures ---------------------------------------------------------
TEST_CASE("study refuses a missing or non-finite figure") {
    const auto& row = st::find_row("d2ra");
    const auto job = st::row_job(row, kTyp, stand_in_netlists());
    auto missing = clean_result(job);
    missing.figures.erase("leak_cell_2");
    CHECK(error_of([&] { st::decode(row, kTyp, missing); }).find("figure leak_cell_2 is missing") != std::string::npos);
    auto infinite = clean_result(job);
    infinite.figures["pin_d_2"] = INFINITY;
    CHECK(error_of([&] { st::decode(row, kTyp, infinite); }).find("pin_d_2 is not finite") != std::string::npos);
}

TEST_CASE("study run fails on a garbled ngspice output") {
    const auto job = st::row_job(st::find_row("kit"), kTyp, stand_in_netlists());
    std::string output = printed(clean_result(job));
    const std::string line = "cross_y_0                  =  ";
    output.replace(output.find(line) + line.size(), 12, "1.93.1e-10  ");
    const FakeNgspice fake(output);
    const fs::path runs = fs::temp_directory_path() / ("zurad_study_runs_" + std::to_string(::getpid()));
    const std::string error = error_of([&] { zurad::spice::run_jobs({job}, runs, 1); });
    fs::remove_all(runs);
    CHECK(error.find("figure 'cross_y_0' is unreadable") != std::string::npos);
}

TEST_CASE("study run fails on a failed .meas") {
    const auto job = st::row_job(st::find_row("kit"), kTyp, stand_in_netlists());
    auto result = clean_result(job);
    result.figures.erase("cross_z_4");
    const FakeNgspice fake(printed(result) + "Error: measure  cross_z_4  when(WHEN) : out of interval\n"
                                             " meas tran cross_z_4 when v(t_z)=0.6 cross=1 td=17n failed!\n");
    const fs::path runs = fs::temp_directory_path() / ("zurad_study_runs_" + std::to_string(::getpid()));
    const std::string error = error_of([&] { zurad::spice::run_jobs({job}, runs, 1); });
    fs::remove_all(runs);
    CHECK(error.find("ngspice reported an error: Error: measure  cross_z_4") != std::string::npos);
}

TEST_CASE("study run fails on a missing netlist before any deck") {
    const fs::path empty = fs::temp_directory_path() / ("zurad_study_empty_" + std::to_string(::getpid()));
    fs::create_directories(empty);
    st::Plan plan;
    plan.rows.push_back(&st::find_row("kit"));
    plan.corners.push_back(kTyp);
    plan.extracted = empty;
    plan.runs = empty / "runs";
    const std::string error = error_of([&] { st::run(plan, nullptr); });
    const bool no_runs = !fs::exists(plan.runs);
    fs::remove_all(empty);
    CHECK(error.find("no extracted netlist") != std::string::npos);
    CHECK(error.find("sg13g2_inv_1.spice") != std::string::npos);
    CHECK(no_runs);
}

TEST_CASE("study refuses a strike summary without a row of the plan, or garbled, before any deck") {
    const fs::path folder = fs::temp_directory_path() / ("zurad_study_strike_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    const std::string header =
        "corner,row,cases,worst_critical_fc,least_undetected_fc,undetected,non_monotonic,tau1_ps,tau2_ps,scope,commit\n";
    std::ofstream(folder / "other_row.csv") << header << "typ,d2ra,52,49.9,none up to 1000 fC,0,0,200,50,full,abc\n";
    std::ofstream(folder / "garbled.csv") << header << "typ,kit,32,49.9\n";
    st::Plan plan;
    plan.rows.push_back(&st::find_row("kit"));
    plan.corners.push_back(kTyp);
    plan.extracted = folder;
    plan.runs = folder / "runs";
    plan.strike = folder / "other_row.csv";
    const std::string other = error_of([&] { st::run(plan, nullptr); });
    plan.strike = folder / "garbled.csv";
    const std::string garbled = error_of([&] { st::run(plan, nullptr); });
    const bool no_runs = !fs::exists(plan.runs);
    fs::remove_all(folder);
    CHECK(other.find("holds no strike figures of the kit row at typ") != std::string::npos);
    CHECK(garbled.find("expected 11 fields") != std::string::npos);
    CHECK(no_runs);
}

TEST_CASE("study table prints the strike figures of its row, or not run") {
    st::CornerTable table{kTyp, {}, {}};
    st::RowResult kit;
    kit.row = &st::find_row("kit");
    kit.area_um2 = 16.33;
    kit.devices = 10;
    kit.figures.capacitance_ff_largest = 5.55;
    kit.figures.delay_ps = 201.5;
    kit.figures.energy_fj_worst = 98.21;
    kit.figures.leakage_pw = 200;
    table.rows.push_back(kit);
    CHECK(st::table_text(table).find("not run") != std::string::npos);
    CHECK(st::table_csv({table}).find(",not run,not run,not run\n") != std::string::npos);
    table.strike["kit"] = {"49.9", "49.9", "16"};
    const std::string text = st::table_text(table);
    CHECK(text.find("not run") == std::string::npos);
    CHECK(text.find("49.9") != std::string::npos);
    CHECK(text.find("tau1 200 ps, tau2 50 ps") != std::string::npos);
    CHECK(st::table_csv({table}).find(",49.9,49.9,16\n") != std::string::npos);
}

// ---- netlists and LEF ---------------------------------------------------------------------------
TEST_CASE("study reads ports and devices of a netlist, and refuses a garbled one") {
    const fs::path folder = fs::temp_directory_path() / ("zurad_study_netlist_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::ofstream(folder / "good.spice") << "* x\n.subckt other A Y\nX0 Y A 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                                         << ".subckt cell Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                                         << "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nCw0 A Y 1e-16\n.ends cell\n";
    std::ofstream(folder / "garbled.spice") << "* nothing here\nX0 Y A VSS VSS sg13_lv_nmos\n";
    const auto netlist = st::read_netlist(folder / "good.spice", "cell");
    CHECK_EQ(netlist.devices, 2);
    CHECK_EQ(netlist.ports.size(), std::size_t{4});
    CHECK_EQ(netlist.ports.front(), std::string("Y"));
    CHECK(!error_of([&] { st::read_netlist(folder / "garbled.spice", "cell"); }).empty());
    CHECK(error_of([&] { st::read_netlist(folder / "none.spice", "cell"); }).find("no extracted netlist") != std::string::npos);
    fs::remove_all(folder);
}
