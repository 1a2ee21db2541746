// =============================================================================
// search.cpp : ladder, bisection and the figures of a row
// =============================================================================
#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "strike/strike.hpp"

namespace zurad::strike {

double ladder_top_fc() { return kLadderFc[std::size(kLadderFc) - 1]; }

// ---- states -----------------------------------------------------------------------
std::string State::text(bool dual_rail) const {
    std::ostringstream out;
    if (dual_rail) {
        out << "a=" << a << " b=" << 1 - a << " c=" << c << " d=" << 1 - c;
        if (s >= 0) out << " s=" << s << " t=" << 1 - s;
    } else {
        out << "a=" << a << " c=" << c;
    }
    return out.str();
}

std::string State::key() const {
    return "a" + std::to_string(a) + "c" + std::to_string(c) + (s >= 0 ? "s" + std::to_string(s) : "");
}

std::vector<State> states() { return {{0, 0}, {0, 1}, {1, 0}, {1, 1}}; }

std::vector<State> states(const study::Row& row) {
    if (row.logic != study::Logic::mux) return states();
    std::vector<State> list;
    for (const int select : {0, 1}) {
        for (auto state : states()) {
            state.s = select;
            list.push_back(state);
        }
    }
    return list;
}

bool y_high(const study::Row& row, const State& state) {
    switch (row.logic) {
    case study::Logic::xor_xnor: return state.a == state.c;
    case study::Logic::mux:
        if (state.s < 0) throw std::invalid_argument(row.title + ": a MUX2 state needs its select");
        return (state.s == 1 ? state.c : state.a) == 0;
    default: return !(state.a && state.c);
    }
}

// ---- rows -------------------------------------------------------------------------
const std::vector<study::Row>& rows() {
    static const std::vector<study::Row> list = [] {
        std::vector<study::Row> all = study::rows();
        study::Row strong = study::find_row("tmr");
        strong.id = "tmr_2";
        strong.title = "TMR, voter drive 2";
        for (auto& instance : strong.instances) {
            if (instance.cell == "zr_maj3_1") instance.cell = "zr_maj3_2";
        }
        all.push_back(strong);
        all.push_back({"d2ra_xorxnor", "D2RA XOR-XNOR", true,
                       {{"gate", "zr_d2ra_xorxnor2_1",
                         {{"A", "a"}, {"B", "b"}, {"C", "c"}, {"D", "d"}, {"Y", "y"}, {"Z", "z"}}}},
                       {}, study::Logic::xor_xnor});
        return all;
    }();
    return list;
}

// ---- search -----------------------------------------------------------------------
double Search::Bracket::middle() const { return std::sqrt(low * high); }

Search::Search(bool dual_rail) : dual_rail_(dual_rail) {}

std::vector<double> Search::next() const {
    if (!ladder_done_) return {std::begin(kLadderFc), std::end(kLadderFc)};
    std::vector<double> charges;
    if (critical_ && critical_->open()) charges.push_back(critical_->middle());
    if (undetected_ && undetected_->open()) {
        const double middle = undetected_->middle();
        if (charges.empty() || charges.front() != middle) charges.push_back(middle);
    }
    return charges;
}

void Search::narrow(std::optional<Bracket>& bracket, double charge_fc, bool beyond) {
    if (!bracket || !bracket->open() || bracket->middle() != charge_fc) return;
    (beyond ? bracket->high : bracket->low) = charge_fc;
    ++bracket->rounds;
}

void Search::record(double charge_fc, Outcome outcome) {
    const auto wanted = next();
    const bool repeated = !ladder_done_ && std::any_of(trials_.begin(), trials_.end(), [&](const Trial& trial) {
                              return trial.charge_fc == charge_fc;
                          });
    if (repeated || std::find(wanted.begin(), wanted.end(), charge_fc) == wanted.end()) {
        std::ostringstream message;
        message << "a trial at " << charge_fc << " fC was not asked for";
        throw std::logic_error(message.str());
    }
    trials_.push_back({charge_fc, outcome});

    if (!ladder_done_) {
        if (trials_.size() == std::size(kLadderFc)) {
            ladder_done_ = true;
            start_brackets();
        }
        return;
    }
    narrow(critical_, charge_fc, outcome != Outcome::masked);
    if (dual_rail_) narrow(undetected_, charge_fc, outcome == Outcome::undetected);
}

void Search::start_brackets() {
    std::vector<Trial> ladder = trials_;
    std::sort(ladder.begin(), ladder.end(), [](const Trial& a, const Trial& b) { return a.charge_fc < b.charge_fc; });
    auto bracket_before = [&](auto beyond) -> std::optional<Bracket> {
        for (std::size_t k = 0; k < ladder.size(); ++k) {
            if (!beyond(ladder[k].outcome)) continue;
            if (k == 0) return std::nullopt;
            return Bracket{ladder[k - 1].charge_fc, ladder[k].charge_fc, 0};
        }
        return std::nullopt;
    };
    critical_ = bracket_before([](Outcome o) { return o != Outcome::masked; });
    if (dual_rail_) undetected_ = bracket_before([](Outcome o) { return o == Outcome::undetected; });
}

namespace {

std::optional<double> least(const std::vector<Trial>& trials, bool (*counts)(Outcome)) {
    std::optional<double> found;
    for (const auto& trial : trials) {
        if (counts(trial.outcome) && (!found || trial.charge_fc < *found)) found = trial.charge_fc;
    }
    return found;
}

}  // namespace

std::optional<double> Search::critical_fc() const {
    return least(trials_, [](Outcome o) { return o != Outcome::masked; });
}

std::optional<double> Search::undetected_fc() const {
    return least(trials_, [](Outcome o) { return o == Outcome::undetected; });
}

bool Search::at_floor(const std::optional<double>& charge) const { return charge && *charge <= kLadderFc[0]; }

bool Search::non_monotonic() const {
    std::vector<Trial> sorted = trials_;
    std::stable_sort(sorted.begin(), sorted.end(), [](const Trial& a, const Trial& b) { return a.charge_fc < b.charge_fc; });
    int worst = 0;
    for (const auto& trial : sorted) {
        if (severity(trial.outcome) < worst) return true;
        worst = std::max(worst, severity(trial.outcome));
    }
    return false;
}

// ---- row figures ----------------------------------------------------------------------
Summary summarise(const study::Row& row, const spice::Corner& corner, const std::vector<CaseResult>& results) {
    Summary summary;
    summary.row = &row;
    summary.corner = corner;
    for (const auto& result : results) {
        if (result.row != &row || result.corner != corner.name) continue;
        if (!result.search.done()) {
            throw std::runtime_error(row.title + " at " + corner.name + ": the search of " + result.strike.label() +
                                     " is not done");
        }
        ++summary.cases;
        if (const auto critical = result.search.critical_fc();
            critical && (!summary.worst_critical_fc || *critical < *summary.worst_critical_fc)) {
            summary.worst_critical_fc = critical;
            summary.critical_at_floor = result.search.at_floor(critical);
        }
        if (const auto undetected = result.search.undetected_fc()) {
            summary.undetected.push_back(&result);
            if (!summary.least_undetected_fc || *undetected < *summary.least_undetected_fc) {
                summary.least_undetected_fc = undetected;
                summary.undetected_at_floor = result.search.at_floor(undetected);
            }
        }
        if (result.search.non_monotonic()) summary.non_monotonic.push_back(&result);
    }
    if (summary.cases == 0) throw std::invalid_argument(row.title + " at " + corner.name + ": no strike case");
    std::stable_sort(summary.undetected.begin(), summary.undetected.end(), [](const CaseResult* a, const CaseResult* b) {
        return *a->search.undetected_fc() < *b->search.undetected_fc();
    });
    return summary;
}

std::string charge_text(const std::optional<double>& charge_fc, bool at_floor) {
    if (!charge_fc) {
        std::ostringstream out;
        out << "none up to " << ladder_top_fc() << " fC";
        return out.str();
    }
    if (at_floor) {
        std::ostringstream out;
        out << "<= " << kLadderFc[0];
        return out.str();
    }
    std::ostringstream out;
    out << std::fixed << std::setprecision(*charge_fc < 10 ? 2 : 1) << *charge_fc;
    return out.str();
}

}  // namespace zurad::strike
