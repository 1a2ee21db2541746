// =============================================================================
// test_strike_runs.cpp : strike charge on a capacitor, and failed runs
// =============================================================================
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <tuple>

#include "../unit/check.hpp"
#include "spice/corner.hpp"
#include "spice/runner.hpp"
#include "strike/strike.hpp"

namespace sk = zurad::strike;
namespace st = zurad::study;
namespace fs = std::filesystem;

namespace {

constexpr double kChargeFc = 5;
constexpr double kCapacitanceFf = 10;

fs::path build_folder() {
    const char* build = std::getenv("ZURAD_BUILD");
    return build == nullptr || *build == '\0' ? fs::path("build") : fs::path(build);
}

// A node held only by 10 fF, precharged, struck once; a 0 V source in series
// with the strike source senses its current.
zurad::spice::Job capacitor_job(sk::Sense sense, double start_v) {
    std::ostringstream deck;
    deck << "* zurad strike test: " << kChargeFc << " fC into " << kCapacitanceFf << " fF, " << sk::sense_name(sense)
         << " sense\n"
         << "cnode node 0 " << kCapacitanceFf << "f ic=" << start_v << "\n"
         << "vsense node struck 0\n"
         << sk::injection("istrike", "struck", sense, kChargeFc, sk::kStrikeNs)
         << ".tran 1p " << zurad::spice::nanoseconds(sk::kStrikeNs + sk::kWatchNs) << " 0 1p uic\n"
         << ".meas tran level find v(node) at=" << zurad::spice::nanoseconds(sk::kStrikeNs + sk::kWatchNs - 0.01) << "\n"
         << ".meas tran charge integ i(vsense)\n"
         << ".end\n";
    return {std::string("strike_capacitor_") + sk::sense_name(sense), deck.str(), {"level", "charge"}};
}

// a folder whose ngspice is a shell script, put first on PATH while it lives
class FakeNgspice {
public:
    explicit FakeNgspice(const std::string& script) : folder_(fs::temp_directory_path() / "zurad_fake_ngspice") {
        fs::remove_all(folder_);
        fs::create_directories(folder_);
        std::ofstream(folder_ / "ngspice") << "#!/bin/sh\n" << script << "\n";
        fs::permissions(folder_ / "ngspice", fs::perms::owner_all);
        path_ = std::getenv("PATH");
        setenv("PATH", (folder_.string() + ":" + path_).c_str(), 1);
    }
    ~FakeNgspice() {
        setenv("PATH", path_.c_str(), 1);
        fs::remove_all(folder_);
    }

private:
    fs::path folder_;
    std::string path_;
};

sk::Plan kit_plan() {
    sk::Plan plan;
    plan.rows.push_back(&st::find_row("kit"));
    plan.corners.push_back(zurad::spice::read_corners(ZURAD_SOURCE_DIR "/signoff/zurad.limits.toml").front());
    plan.states.push_back({1, 1});
    plan.extracted = build_folder() / "extracted";
    plan.runs = fs::temp_directory_path() / "zurad_strike_runs";
    plan.label = "strike_test";
    return plan;
}

}  // namespace

// ---- second source ------------------------------------------------------------------
TEST_CASE("strike of 5 fC moves a node held by 10 fF by 0.5 V, down on n-diffusion and up on p-diffusion") {
    const double swing = kChargeFc / kCapacitanceFf;
    for (const auto& [sense, start, end] : {std::tuple{sk::Sense::n, 1.2, 1.2 - swing}, std::tuple{sk::Sense::p, 0.0, swing}}) {
        const auto result = zurad::spice::run_job(capacitor_job(sense, start), build_folder() / "runs");
        CHECK_NEAR(result.figures.at("level"), end, 0.05 * swing);
        const double sensed_fc = result.figures.at("charge") * 1e15;
        CHECK_NEAR(sensed_fc, sense == sk::Sense::n ? kChargeFc : -kChargeFc, 0.01 * kChargeFc);
    }
}

// ---- failed runs ------------------------------------------------------------------
TEST_CASE("strike sweep stops on a crashed ngspice run, naming the run") {
    FakeNgspice fake("kill -SEGV $$");
    CHECK_THROWS_WITH(sk::run(kit_plan()), "strike_test_kit_typ_a1c1_r0: ngspice was killed by signal 11");
}

TEST_CASE("strike sweep stops on a garbled waveform file, naming the file and line") {
    FakeNgspice fake("printf ' time k0_y k0_z\\n 0 0 1.2\\n 1e-9 0 1.2%%\\n' > waves.txt");
    CHECK_THROWS_WITH(sk::run(kit_plan()), "waves.txt:3: cannot read '1.2%'");
}

TEST_CASE("strike sweep stops on a run that writes no waveform") {
    FakeNgspice fake("exit 0");
    CHECK_THROWS_WITH(sk::run(kit_plan()), "no waveform file");
}

TEST_CASE("strike sweep refuses a missing netlist before any run") {
    auto plan = kit_plan();
    plan.extracted = build_folder() / "no_such_folder";
    CHECK_THROWS_WITH(sk::run(plan), "no extracted netlist");
}
