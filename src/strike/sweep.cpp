// =============================================================================
// sweep.cpp : strike decks and the pool of round chains
// =============================================================================
#include <algorithm>
#include <atomic>
#include <condition_variable>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "spice/netlist.hpp"
#include "strike/strike.hpp"

namespace zurad::strike {

namespace fs = std::filesystem;
using spice::nanoseconds;
using spice::number;

namespace {

std::vector<std::string> inputs_of(const study::Row& row) {
    if (row.logic == study::Logic::mux) return {"a", "b", "c", "d", "s", "t"};
    if (row.dual_rail) return {"a", "b", "c", "d"};
    return {"a", "c"};
}

int input_level(const std::string& pin, const State& state) {
    if (pin == "a") return state.a;
    if (pin == "b") return 1 - state.a;
    if (pin == "c") return state.c;
    if (pin == "d") return 1 - state.c;
    if ((pin == "s" || pin == "t") && state.s < 0) throw std::invalid_argument("state " + state.key() + " has no select");
    if (pin == "s") return state.s;
    if (pin == "t") return 1 - state.s;
    throw std::invalid_argument("no row input " + pin);
}

bool is_input(const study::Row& row, const std::string& net) {
    const auto inputs = inputs_of(row);
    return std::find(inputs.begin(), inputs.end(), net) != inputs.end();
}

const Extracted& netlist_of(const std::map<std::string, Extracted>& netlists, const std::string& cell) {
    const auto found = netlists.find(cell);
    if (found == netlists.end()) throw std::invalid_argument("no extracted netlist given for " + cell);
    return found->second;
}

// node of a deck copy: shared inputs, the copy's row nets and internal nets
std::string copy_node(const study::Row& row, const std::string& prefix, const std::string& net) {
    if (is_input(row, net)) return "in_" + net;
    return prefix + "_" + net;
}

}  // namespace

std::string copy_prefix(std::size_t index) { return "k" + std::to_string(index); }

// ---- deck of one round ----------------------------------------------------------------
spice::Job round_job(const std::string& name, const study::Row& row, const spice::Corner& corner, const State& state,
                     const std::vector<Copy>& copies, const std::map<std::string, Extracted>& netlists) {
    if (copies.empty()) throw std::invalid_argument(name + ": a round needs at least one copy");
    if (!row.extra.empty()) throw std::invalid_argument(row.title + ": a strike deck takes no extra elements");

    std::ostringstream deck;
    deck << "* zurad strike: " << row.title << " at " << corner.name << ", " << state.text(row.dual_rail) << ", "
         << copies.size() << " copies\n"
         << spice::model_header(corner);
    std::vector<std::string> written;
    for (const auto& instance : row.instances) {
        if (std::find(written.begin(), written.end(), instance.cell) != written.end()) continue;
        written.push_back(instance.cell);
        deck << strike_subckt(netlist_of(netlists, instance.cell));
    }

    deck << "\n* ---- supply and steady inputs\n";
    deck << "vsupply vdd 0 " << number(corner.vdd) << "\n";
    for (const auto& pin : inputs_of(row)) {
        deck << "vin_" << pin << " in_" << pin << " 0 " << number(input_level(pin, state) * corner.vdd) << "\n";
    }

    for (std::size_t k = 0; k < copies.size(); ++k) {
        const std::string prefix = copy_prefix(k);
        const Case& strike = *copies[k].strike;
        deck << "\n* ---- " << prefix << ": " << strike.label() << ", " << number(copies[k].charge_fc) << " fC\n";
        for (const auto& instance : row.instances) {
            const Extracted& netlist = netlist_of(netlists, instance.cell);
            deck << "x" << prefix << "_" << instance.name;
            for (const auto& port : strike_ports(netlist)) {
                const std::string name = spice::lower(port);
                if (name == "vdd") {
                    deck << " vdd";
                } else if (name == "vss") {
                    deck << " 0";
                } else if (const auto pin = instance.pins.find(port); pin != instance.pins.end()) {
                    deck << " " << copy_node(row, prefix, pin->second);
                } else {
                    deck << " " << prefix << "_" << instance.name << "__" << port;
                }
            }
            deck << " " << strike_name(instance.cell) << "\n";
        }
        for (const auto& output : {"y", "z"}) {
            deck << "cload_" << prefix << "_" << output << " " << prefix << "_" << output << " 0 " << number(study::kLoadPf)
                 << "p\n";
        }
        if (is_input(row, strike.net)) throw std::invalid_argument(row.title + ": " + strike.label() + " is a row input");
        deck << injection("istrike_" + prefix, prefix + "_" + strike.net, strike.sense, copies[k].charge_fc, kStrikeNs);
    }

    const double stop = kStrikeNs + kWatchNs;
    deck << "\n.save";
    for (std::size_t k = 0; k < copies.size(); ++k) {
        deck << (k % 8 == 0 ? "\n+" : "") << " v(" << copy_prefix(k) << "_y) v(" << copy_prefix(k) << "_z)";
    }
    deck << "\n.tran " << nanoseconds(kStepNs) << " " << nanoseconds(stop) << " 0 " << nanoseconds(kStepNs) << "\n"
         << ".control\n"
         << "run\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "option numdgt=9\n"
         << "wrdata waves.txt all\n"
         << ".endc\n"
         << ".end\n";

    spice::Job job;
    job.name = name;
    job.deck = deck.str();
    return job;
}

std::vector<Outcome> read_round(const study::Row& row, const spice::Corner& corner, const State& state,
                                const std::vector<Copy>& copies, const Waves& waves) {
    Watch watch;
    watch.dual_rail = row.dual_rail;
    watch.y_high = y_high(row, state);
    watch.vdd = corner.vdd;

    std::vector<Outcome> outcomes;
    for (std::size_t k = 0; k < copies.size(); ++k) {
        const std::string prefix = copy_prefix(k);
        const std::string where = row.title + " at " + corner.name + ", " + state.text(row.dual_rail) + ", " +
                                  copies[k].strike->label() + " at " + number(copies[k].charge_fc) + " fC: ";
        try {
            const auto& y = waves.at(prefix + "_y", "waves.txt");
            const auto& z = waves.at(prefix + "_z", "waves.txt");
            outcomes.push_back(classify(waves.time, y, z, watch));
        } catch (const std::exception& error) {
            throw std::runtime_error(where + error.what());
        }
    }
    return outcomes;
}

// ---- pool of chains -------------------------------------------------------------------
namespace {

struct Chain {
    const study::Row* row = nullptr;
    const spice::Corner* corner = nullptr;
    State state;
    std::vector<std::size_t> results;  // indices into Sweep::results
    double weight = 0;                 // devices of a ladder deck
    int round = 0;
    bool running = false;
    bool done = false;
};

}  // namespace

Sweep run(const Plan& plan) {
    if (plan.rows.empty() || plan.corners.empty()) throw std::invalid_argument("a strike sweep needs a row and a corner");
    if (plan.workers < 1) throw std::invalid_argument("at least one worker is needed");

    std::map<std::string, Extracted> netlists;
    for (const auto* row : plan.rows) {
        for (const auto& instance : row->instances) {
            if (!netlists.count(instance.cell)) {
                netlists[instance.cell] = read_extracted(plan.extracted / (instance.cell + ".spice"), instance.cell);
            }
        }
    }

    Sweep sweep;
    std::vector<Chain> chains;
    for (const auto& corner : plan.corners) {
        for (const auto* row : plan.rows) {
            const auto cases = cases_of(*row, netlists);
            int devices = 0;
            for (const auto& instance : row->instances) devices += netlists.at(instance.cell).devices;
            for (const auto& state : plan.states.empty() ? states(*row) : plan.states) {
                Chain chain;
                chain.row = row;
                chain.corner = &corner;
                chain.state = state;
                chain.weight = static_cast<double>(cases.size() * std::size(kLadderFc) * devices);
                for (const auto& strike : cases) {
                    chain.results.push_back(sweep.results.size());
                    sweep.results.push_back({row, corner.name, state, strike, Search(row->dual_rail)});
                }
                chains.push_back(chain);
            }
        }
    }
    std::stable_sort(chains.begin(), chains.end(), [](const Chain& a, const Chain& b) { return a.weight > b.weight; });

    std::mutex mutex;
    std::condition_variable changed;
    std::string failure;
    std::atomic<int> runs{0};

    auto work = [&]() {
        std::unique_lock<std::mutex> lock(mutex);
        for (;;) {
            Chain* chain = nullptr;
            bool busy = false;
            for (auto& candidate : chains) {
                if (candidate.done) continue;
                if (candidate.running) {
                    busy = true;
                    continue;
                }
                chain = &candidate;
                break;
            }
            if (!failure.empty() || (chain == nullptr && !busy)) return;
            if (chain == nullptr) {
                changed.wait(lock);
                continue;
            }
            chain->running = true;
            lock.unlock();

            std::string error;
            bool finished = false;
            try {
                std::vector<Copy> copies;
                std::vector<std::size_t> owners;
                for (const auto index : chain->results) {
                    for (const double charge : sweep.results[index].search.next()) {
                        copies.push_back({&sweep.results[index].strike, charge});
                        owners.push_back(index);
                    }
                }
                if (copies.empty()) {
                    finished = true;
                } else {
                    const std::string name = plan.label + "_" + chain->row->id + "_" + chain->corner->name + "_" +
                                             chain->state.key() + "_r" + std::to_string(chain->round);
                    const auto result =
                        spice::run_job(round_job(name, *chain->row, *chain->corner, chain->state, copies, netlists), plan.runs);
                    ++runs;
                    std::vector<Outcome> outcomes;
                    try {
                        outcomes = read_round(*chain->row, *chain->corner, chain->state, copies,
                                              read_waves(result.folder / "waves.txt"));
                    } catch (const std::exception& unread) {
                        throw std::runtime_error(name + ": " + unread.what());
                    }
                    for (std::size_t k = 0; k < copies.size(); ++k) {
                        sweep.results[owners[k]].search.record(copies[k].charge_fc, outcomes[k]);
                    }
                }
            } catch (const std::exception& caught) {
                error = caught.what();
            }

            lock.lock();
            chain->running = false;
            ++chain->round;
            chain->done = finished;
            if (!error.empty() && failure.empty()) failure = error;
            changed.notify_all();
        }
    };

    std::vector<std::thread> pool;
    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(plan.workers), chains.size());
    for (std::size_t i = 0; i < count; ++i) pool.emplace_back(work);
    for (auto& thread : pool) thread.join();
    if (!failure.empty()) throw std::runtime_error(failure);

    for (const auto& corner : plan.corners) {
        for (const auto* row : plan.rows) sweep.summaries.push_back(summarise(*row, corner, sweep.results));
    }
    sweep.ngspice_runs = runs;
    return sweep;
}

}  // namespace zurad::strike
