// =============================================================================
// test_capacitor.cpp : study energy and charge on a plain capacitor
// =============================================================================
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>

#include "../unit/check.hpp"
#include "spice/corner.hpp"
#include "spice/runner.hpp"
#include "study/study.hpp"

namespace st = zurad::study;
namespace fs = std::filesystem;

namespace {

constexpr double kPlainPf = 0.2;

fs::path build_folder() {
    const char* build = std::getenv("ZURAD_BUILD");
    return build == nullptr || *build == '\0' ? fs::path("build") : fs::path(build);
}

// The driver of a charges only the capacitor, and ideal sources give Y and Z
// from the supply of the sources, not from the measured ones.
st::Row capacitor_row(double vdd) {
    const std::string high = std::to_string(vdd);
    const std::string half = std::to_string(vdd / 2);
    const std::string both = "(v({a}) > " + half + " && v({c}) > " + half + ")";
    st::Row row;
    row.id = "capacitor";
    row.title = "plain capacitor";
    row.extra = {
        "cplain {a} 0 " + std::to_string(kPlainPf) + "p",
        "by {y_ideal} 0 v = " + both + " ? 0 : " + high,
        "ry {y_ideal} {y} 100",
        "bz {z_ideal} 0 v = " + both + " ? " + high + " : 0",
        "rz {z_ideal} {z} 100",
    };
    return row;
}

}  // namespace

TEST_CASE("study energy of a plain capacitor is C V^2, and its charge is C V") {
    const fs::path netlist = build_folder() / "extracted" / (std::string(st::kDriver) + ".spice");
    const std::map<std::string, st::Netlist> netlists{{st::kDriver, st::read_netlist(netlist, st::kDriver)}};

    for (const auto& corner : zurad::spice::read_corners(ZURAD_SOURCE_DIR "/signoff/zurad.limits.toml")) {
        const st::Row row = capacitor_row(corner.vdd);
        auto job = st::row_job(row, corner, netlists);
        job.name = "study_capacitor_" + corner.name;
        const auto results = zurad::spice::run_jobs({job}, build_folder() / "runs", 1);
        const auto figures = st::decode(row, corner, results.front());

        // one rise and one fall of a draw C V^2 from VDD, within 5%, and C V
        // flows through the sense source each way, within 1%
        const double expected_fj = kPlainPf * 1e3 * corner.vdd * corner.vdd;
        CHECK(std::abs(figures.energy_fj.at("a") / expected_fj - 1) < 0.05);
        CHECK(std::abs(figures.capacitance_ff.at("a") / (kPlainPf * 1e3) - 1) < 0.01);
    }
}
