// =============================================================================
// classify.cpp : strike current, waveforms and outcomes
// =============================================================================
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "spice/netlist.hpp"
#include "strike/strike.hpp"

namespace zurad::strike {

namespace fs = std::filesystem;

// ---- injection --------------------------------------------------------------------
const char* sense_name(Sense sense) { return sense == Sense::n ? "n" : "p"; }

// EXP(i1 i2 td1 tau1 td2 tau2) rises with tau1 from td1 and falls with tau2
// from td2; with td1 = td2 it is (i2 - i1) * (exp(-t/tau2) - exp(-t/tau1)),
// so the source's tau1 is the track constant and its tau2 the collection one.
std::string injection(const std::string& name, const std::string& node, Sense sense, double charge_fc, double at_ns) {
    if (!(charge_fc > 0)) throw std::invalid_argument(name + ": a strike needs a charge above zero");
    const double peak = charge_fc * 1e-15 / ((study::kTau1Ps - study::kTau2Ps) * 1e-12);
    const std::string from = sense == Sense::n ? node : "0";
    const std::string to = sense == Sense::n ? "0" : node;
    std::ostringstream out;
    out << name << " " << from << " " << to << " exp(0 " << spice::number(peak) << " " << spice::nanoseconds(at_ns) << " "
        << spice::number(study::kTau2Ps) << "p " << spice::nanoseconds(at_ns) << " " << spice::number(study::kTau1Ps)
        << "p)\n";
    return out.str();
}

// ---- outcomes -----------------------------------------------------------------------
const char* outcome_name(Outcome outcome) {
    switch (outcome) {
        case Outcome::masked: return "masked";
        case Outcome::detected: return "detected";
        case Outcome::undetected: return "undetected";
    }
    return "?";
}

int severity(Outcome outcome) { return static_cast<int>(outcome); }

// ---- waveforms ----------------------------------------------------------------------
const std::vector<double>& Waves::at(const std::string& name, const std::string& source) const {
    const auto found = values.find(spice::lower(name));
    if (found == values.end()) throw std::runtime_error(source + ": no waveform of " + name);
    return found->second;
}

Waves parse_waves(const std::string& text, const std::string& source) {
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& message) {
        throw std::invalid_argument(source + ":" + std::to_string(number) + ": " + message);
    };

    std::vector<std::string> names;
    while (names.empty() && std::getline(lines, line)) {
        ++number;
        if (line.rfind('*', 0) == 0) continue;
        std::istringstream words(line);
        for (std::string word; words >> word;) names.push_back(spice::lower(word));
    }
    if (names.empty()) fail("no header");
    if (names.front() != "time") fail("the first column is " + names.front() + ", not time");
    Waves waves;
    for (std::size_t i = 1; i < names.size(); ++i) {
        if (waves.values.count(names[i])) fail("vector " + names[i] + " appears twice");
        waves.values[names[i]];
    }

    while (std::getline(lines, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::vector<double> row;
        for (std::string word; words >> word;) {
            char* end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(value)) fail("cannot read '" + word + "'");
            row.push_back(value);
        }
        if (row.size() != names.size()) {
            fail(std::to_string(row.size()) + " values, the header names " + std::to_string(names.size()));
        }
        if (!waves.time.empty() && !(row[0] > waves.time.back())) fail("time does not increase");
        waves.time.push_back(row[0]);
        for (std::size_t i = 1; i < names.size(); ++i) waves.values[names[i]].push_back(row[i]);
    }
    if (waves.time.empty()) fail("no sample");
    return waves;
}

Waves read_waves(const fs::path& path) {
    if (!fs::exists(path)) throw std::runtime_error("no waveform file " + path.string());
    return parse_waves(spice::read_text(path), path.string());
}

// ---- classifier -----------------------------------------------------------------------
namespace {

// Part of [t0, t1] where a straight line from f0 to f1 lies above zero, as
// [from, to]; from > to when there is none.
struct Span {
    double from = 1;
    double to = 0;
};

Span above(double t0, double t1, double f0, double f1) {
    if (f0 > 0 && f1 > 0) return {t0, t1};
    if (f0 <= 0 && f1 <= 0) return {};
    const double crossing = t0 + (t1 - t0) * f0 / (f0 - f1);
    return f0 > 0 ? Span{t0, crossing} : Span{crossing, t1};
}

double at_time(const std::vector<double>& time, const std::vector<double>& values, double t) {
    const auto after = std::upper_bound(time.begin(), time.end(), t);
    if (after == time.begin()) return values.front();
    if (after == time.end()) return values.back();
    const std::size_t k = static_cast<std::size_t>(after - time.begin());
    const double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return values[k - 1] + share * (values[k] - values[k - 1]);
}

}  // namespace

Outcome classify(const std::vector<double>& time, const std::vector<double>& y, const std::vector<double>& z,
                 const Watch& watch) {
    if (time.size() < 2 || y.size() != time.size() || z.size() != time.size()) {
        throw std::runtime_error("a waveform needs two samples or more, and as many values as times");
    }
    const double start = watch.strike_ns * 1e-9;
    const double end = (watch.strike_ns + watch.watch_ns) * 1e-9;
    if (time.back() < end * (1 - 1e-9)) {
        throw std::runtime_error("the waveform ends at " + spice::nanoseconds(time.back() * 1e9) + ", before the watched " +
                                 spice::nanoseconds(end * 1e9));
    }
    const double half = watch.vdd / 2;
    const double y_rail = watch.y_high ? watch.vdd : 0;
    const double z_rail = watch.y_high ? 0 : watch.vdd;
    for (const auto& [name, values, rail] : {std::tuple{"Y", &y, y_rail}, std::tuple{"Z", &z, z_rail}}) {
        const double level = at_time(time, *values, start);
        if (std::abs(level - rail) > kSteadyShare * watch.vdd) {
            throw std::runtime_error(std::string(name) + " is " + spice::number(level) + " V at the strike, not steady at " +
                                     spice::number(rail) + " V");
        }
    }

    // distance past VDD/2 on the wrong side, above zero when flipped
    auto wrong_y = [&](double v) { return watch.y_high ? half - v : v - half; };
    auto wrong_z = [&](double v) { return watch.y_high ? v - half : half - v; };

    bool one = false, both = false;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double t0 = std::max(time[k], start);
        const double t1 = std::min(time[k + 1], end);
        if (!(t1 > t0)) continue;
        const double y0 = at_time(time, y, t0), y1 = at_time(time, y, t1);
        const double z0 = at_time(time, z, t0), z1 = at_time(time, z, t1);
        const Span sy = above(t0, t1, wrong_y(y0), wrong_y(y1));
        const Span sz = above(t0, t1, wrong_z(z0), wrong_z(z1));
        const bool y_flips = sy.to >= sy.from;
        const bool z_flips = sz.to >= sz.from;
        one = one || y_flips || z_flips;
        if (y_flips && z_flips && std::min(sy.to, sz.to) >= std::max(sy.from, sz.from)) both = true;
    }

    if (!watch.dual_rail) return one ? Outcome::undetected : Outcome::masked;
    if (both) return Outcome::undetected;
    return one ? Outcome::detected : Outcome::masked;
}

}  // namespace zurad::strike
