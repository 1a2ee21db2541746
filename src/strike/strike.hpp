// =============================================================================
// strike.hpp : strike sweep, critical charge and outcomes
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/corner.hpp"
#include "spice/runner.hpp"
#include "study/study.hpp"

namespace zurad::strike {

// ---- sweep settings ---------------------------------------------------------------
constexpr double kLadderFc[] = {1, 3, 10, 30, 100, 300, 1000};
constexpr int kRounds = 6;            // bisection rounds on log charge
constexpr double kStrikeNs = 0.2;     // strike start, after the operating point
constexpr double kWatchNs = 3.0;      // outputs watched from the strike on
constexpr double kStepNs = 0.01;      // largest time step
constexpr double kSteadyShare = 0.10; // of vdd, outputs before the strike

double ladder_top_fc();

// ---- injection --------------------------------------------------------------------
// n: a node on n-diffusion collects electrons, so the current leaves it.
// p: a node on p-diffusion in the n-well collects holes, so the current enters it.
enum class Sense { n, p };
const char* sense_name(Sense sense);

// The double-exponential current of the study's time constants as an ngspice
// EXP source with equal delays: Q / (tau1 - tau2) * (exp(-t/tau1) - exp(-t/tau2)).
std::string injection(const std::string& name, const std::string& node, Sense sense, double charge_fc, double at_ns);

// ---- extracted netlists -------------------------------------------------------------
struct Node {
    std::string net;
    bool n = false;  // touches n-diffusion
    bool p = false;  // touches p-diffusion
};

struct Extracted {
    std::string cell;
    std::string path;
    std::vector<std::string> ports;
    std::vector<Node> nodes;          // diffusion nets, supplies left out, in order of first use
    std::vector<std::string> body;    // lines between the header and .ends
    int devices = 0;
};

// Reads the .subckt of `cell`. Throws std::runtime_error on a missing file and
// std::invalid_argument on a missing subcircuit, a device line it cannot read,
// or no device.
Extracted read_extracted(const std::filesystem::path& path, const std::string& cell);
Extracted parse_extracted(const std::string& text, const std::string& cell, const std::string& source);

// The same subcircuit as CELL__strike, with every internal diffusion net
// appended to its ports, so that a strike source can reach it.
std::string strike_name(const std::string& cell);
std::vector<std::string> strike_ports(const Extracted& netlist);
std::string strike_subckt(const Extracted& netlist);

// ---- cases ------------------------------------------------------------------------
struct State {
    int a = 0;
    int c = 0;
    int s = -1;                              // select of a MUX2 row, else -1
    std::string text(bool dual_rail) const;  // a=1 c=0, or a=1 b=0 c=0 d=1 (s=1 t=0)
    std::string key() const;                 // a1c0, or a1c0s1
};

// Steady input states: all four of a and c, which are the legal ones of a
// dual-rail row, and each of them at s = 0 and 1 on a MUX2 row
std::vector<State> states();
std::vector<State> states(const study::Row& row);

// Y at a state, the row's inverting output
bool y_high(const study::Row& row, const State& state);

// The study rows, the TMR row with the drive-2 voter, and the XOR-XNOR2
// alone. The MUX2 joins when it is drawn; its states and logic are here.
const std::vector<study::Row>& rows();

struct Case {
    std::string instance;  // of the row
    std::string cell;
    std::string node;      // net inside the cell
    std::string net;       // node of a deck copy, after the copy prefix
    Sense sense = Sense::n;
    std::string label() const;  // instance.node sense
};

// Every diffusion node of every instance of the row, once, in each sense its
// diffusion allows. A row net that two instances touch is struck once.
std::vector<Case> cases_of(const study::Row& row, const std::map<std::string, Extracted>& netlists);

// ---- waveforms and outcomes ---------------------------------------------------------------
enum class Outcome { masked, detected, undetected };
const char* outcome_name(Outcome outcome);
int severity(Outcome outcome);

struct Waves {
    std::vector<double> time;                          // s
    std::map<std::string, std::vector<double>> values; // V, by vector name in lower case
    const std::vector<double>& at(const std::string& name, const std::string& source) const;
};

// wrdata output with one scale and vector names, after any comment lines
// that start with '*'. Throws std::invalid_argument
// naming the source and line on a header or value it cannot read, a short row,
// a time that does not increase, or no row.
Waves parse_waves(const std::string& text, const std::string& source);
Waves read_waves(const std::filesystem::path& path);

struct Watch {
    bool dual_rail = false;
    bool y_high = false;   // steady Y, Z is its complement
    double vdd = 0;
    double strike_ns = kStrikeNs;
    double watch_ns = kWatchNs;
};

// Masked, detected or undetected from Y and Z over the watched window, each
// taken as a straight line between samples. Throws std::runtime_error when an
// output is more than kSteadyShare of vdd off its rail at the strike, or the
// waveform ends before the window does.
Outcome classify(const std::vector<double>& time, const std::vector<double>& y, const std::vector<double>& z,
                 const Watch& watch);

// ---- search -----------------------------------------------------------------------
struct Trial {
    double charge_fc = 0;
    Outcome outcome = Outcome::masked;
};

// The ladder, then kRounds of bisection on log charge between the last masked
// and the first unmasked rung, and on a dual-rail row a second bisection
// between the last rung short of undetected and the first undetected rung.
class Search {
public:
    explicit Search(bool dual_rail);

    std::vector<double> next() const;  // charges of the next round, none when done
    void record(double charge_fc, Outcome outcome);
    bool done() const { return next().empty(); }

    std::optional<double> critical_fc() const;    // least charge not masked
    std::optional<double> undetected_fc() const;  // least undetected charge
    bool at_floor(const std::optional<double>& charge) const;  // the ladder's first rung
    bool non_monotonic() const;
    const std::vector<Trial>& trials() const { return trials_; }

private:
    struct Bracket {
        double low = 0;
        double high = 0;
        int rounds = 0;
        bool open() const { return rounds < kRounds; }
        double middle() const;
    };
    void start_brackets();
    void narrow(std::optional<Bracket>& bracket, double charge_fc, bool beyond);

    bool dual_rail_;
    bool ladder_done_ = false;
    std::vector<Trial> trials_;
    std::optional<Bracket> critical_;
    std::optional<Bracket> undetected_;
};

// ---- results ----------------------------------------------------------------------
struct CaseResult {
    const study::Row* row = nullptr;
    std::string corner;
    State state;
    Case strike;
    Search search{false};
};

struct Summary {
    const study::Row* row = nullptr;
    spice::Corner corner;
    int cases = 0;
    std::optional<double> worst_critical_fc;      // none: every case masked up to the ladder's top
    bool critical_at_floor = false;
    std::optional<double> least_undetected_fc;
    bool undetected_at_floor = false;
    std::vector<const CaseResult*> undetected;    // every case with an undetected trial
    std::vector<const CaseResult*> non_monotonic;
};

// Figures of one row and corner over its cases. Throws std::invalid_argument
// on no case and std::runtime_error on a case whose search is not done.
Summary summarise(const study::Row& row, const spice::Corner& corner, const std::vector<CaseResult>& results);

// "12.3", "<= 1" at the ladder's floor, or "none up to 1000 fC"
std::string charge_text(const std::optional<double>& charge_fc, bool at_floor);

// ---- decks ------------------------------------------------------------------------
struct Copy {
    const Case* strike = nullptr;
    double charge_fc = 0;
};

// One deck of a row, state and corner, a copy of the row for each case and
// charge, with ideal sources on the row inputs. The job writes waves.txt.
spice::Job round_job(const std::string& name, const study::Row& row, const spice::Corner& corner, const State& state,
                     const std::vector<Copy>& copies, const std::map<std::string, Extracted>& netlists);
std::string copy_prefix(std::size_t index);

// Outcomes of every copy of a finished round, in order
std::vector<Outcome> read_round(const study::Row& row, const spice::Corner& corner, const State& state,
                                const std::vector<Copy>& copies, const Waves& waves);

// ---- whole sweep ------------------------------------------------------------------
struct Plan {
    std::vector<const study::Row*> rows;
    std::vector<spice::Corner> corners;
    std::vector<State> states;                  // default: states(row)
    std::filesystem::path extracted;            // CELL.spice
    std::filesystem::path runs;
    std::string label = "strike";              // run folders are LABEL_ROW_CORNER_STATE_rROUND
    int workers = 1;
};

struct Sweep {
    std::vector<CaseResult> results;
    std::vector<Summary> summaries;  // corner by corner, rows in plan order
    int ngspice_runs = 0;
};

// Every row, corner and state is a chain of rounds, and the chains share one
// pool of workers. Throws std::runtime_error naming a missing netlist before
// any run, and the first failed run after the pool stops.
Sweep run(const Plan& plan);

// ---- reports ------------------------------------------------------------------------
struct Run {
    std::string command;
    std::string commit;
    std::string scope;   // full or smoke
    double minutes = 0;
    int workers = 0;
    unsigned cores = 0;
};

// Half spacings of a D2RA cell from build/layout/CELL.json, in nm
struct HalfSpacing {
    int any_nm = 0;
    int opposite_nm = 0;
};
HalfSpacing read_half_spacing(const std::filesystem::path& report);

// every case, or those of one row and corner
std::string cases_csv(const Sweep& sweep, const std::string& row = "", const std::string& corner = "");
std::string undetected_csv(const Sweep& sweep);  // every undetected case, least charge first
std::string summary_csv(const Sweep& sweep, const Run& run);
std::string summary_text(const Sweep& sweep, const std::map<std::string, HalfSpacing>& spacings, const Run& run);
std::string report_rst(const Sweep& sweep, const std::map<std::string, HalfSpacing>& spacings, const Run& run);

// The study's reading of summary.csv: the three figures by corner and row.
struct Figures {
    std::string worst_critical;
    std::string least_undetected;
    int undetected = 0;
    std::string commit;
};
std::map<std::string, std::map<std::string, Figures>> read_summary(const std::filesystem::path& path);

}  // namespace zurad::strike
