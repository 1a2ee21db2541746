// =============================================================================
// study.hpp : AND-NAND cost of each topology beside the kit
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/corner.hpp"
#include "spice/runner.hpp"

namespace zurad::study {

struct Tree;  // trees.hpp

// ---- rows ---------------------------------------------------------------------------
struct Instance {
    std::string name;
    std::string cell;
    std::map<std::string, std::string> pins;  // cell pin to row net
};

// A study row computes Y = !(a & c) and Z = a & c on the nets a, c, y and z,
// and a dual-rail row also reads b = !a and d = !c. The strike sweep adds rows
// of the other D2RA functions, and the MUX2 row reads the select pair s, t.
enum class Logic { and_nand, xor_xnor, mux };

struct Row {
    std::string id;     // kit, d2ra, tmr, filter_short, filter_long
    std::string title;  // as printed
    bool dual_rail = false;
    std::vector<Instance> instances;
    std::vector<std::string> extra;  // further elements, nets written {net}
    Logic logic = Logic::and_nand;
};

const std::vector<Row>& rows();
const Row& find_row(const std::string& id);

// Cells of the rows, each once, in order of first use
std::vector<std::string> cells_of(const std::vector<const Row*>& selected);

constexpr const char* kDriver = "sg13g2_inv_1";
constexpr double kSlewNs = 0.0966;   // 20% to 80% of the ramp into every driver
constexpr double kLoadPf = 0.0234;   // on Y and on Z
constexpr double kWindowNs = 4.0;    // from one input event to the next
constexpr double kStartNs = 1.0;     // first event
constexpr double kStepNs = 0.01;     // largest time step
constexpr double kRailShare = 0.10;  // of vdd, at the end of every window

// strike current, thesis Equation 5.1
constexpr double kTau1Ps = 200;      // collection
constexpr double kTau2Ps = 50;       // track

// ---- stimulus -----------------------------------------------------------------------
// One ramp of one single-rail input; a dual-rail row moves the partner the other way.
struct Event {
    std::string input;  // a or c
    bool rises = false;
    int a = 0;          // levels after the event
    int c = 0;
};

const std::vector<Event>& events();
double event_ns(std::size_t index);     // start of the ramp of events()[index]
double ramp_ns();                       // 0% to 100%
double stop_ns();

// ---- netlists -----------------------------------------------------------------------
struct Netlist {
    std::string path;                 // absolute, for .include
    std::vector<std::string> ports;   // in .subckt order
    int devices = 0;                  // MOS instances
};

// Reads the .subckt of `cell` in a netlist file. Throws std::runtime_error
// when the file is missing and std::invalid_argument when it holds no such
// subcircuit or no device.
Netlist read_netlist(const std::filesystem::path& path, const std::string& cell);

// ---- deck and its reading -----------------------------------------------------------
// X line of one instance, its nodes in the order of the netlist's ports.
// Throws std::invalid_argument on a port that `nodes` leaves without a net.
std::string instance_line(const std::string& name, const std::string& cell, const Netlist& netlist,
                          const std::map<std::string, std::string>& nodes);

spice::Job row_job(const Row& row, const spice::Corner& corner, const std::map<std::string, Netlist>& netlists);

struct Delay {
    std::string input;  // a or c
    bool input_rises = false;
    std::string output;  // y or z
    bool output_rises = false;
    double ps = 0;
};

struct Figures {
    std::vector<Delay> delays;
    double delay_ps = 0;                          // worst of delays
    std::map<std::string, double> energy_fj;      // by input: one output rise and one fall
    double energy_fj_worst = 0;
    std::map<std::string, double> capacitance_ff; // by row input pin
    double capacitance_ff_largest = 0;
    double leakage_pw = 0;                        // row cells and high inputs, mean of four states
};

// Throws std::runtime_error, naming the row, corner and figure, on a missing
// or non-finite figure, an output off its rail at the end of a window, or a
// crossing outside the window of its event.
Figures decode(const Row& row, const spice::Corner& corner, const spice::Result& result);

// The slowest of the delays; throws std::invalid_argument on none
const Delay& worst(const std::vector<Delay>& delays);

// ---- table --------------------------------------------------------------------------
// value with the given digits after the point
std::string fixed(double value, int digits);

// Rows of cells, the first the heading: a reStructuredText simple table, and
// plain text with the first column left and the others right aligned
std::string simple_table(const std::vector<std::vector<std::string>>& cells);
std::string text_table(const std::vector<std::vector<std::string>>& cells);

struct RowResult {
    const Row* row = nullptr;
    std::vector<std::string> cells;  // one entry an instance
    double area_um2 = 0;
    int devices = 0;
    Figures figures;
};

// The three strike figures of a row, as the strike summary writes them
struct Strike {
    std::string worst_critical;
    std::string least_undetected;
    std::string undetected;
};

struct CornerTable {
    spice::Corner corner;
    std::vector<RowResult> rows;          // kit first
    std::map<std::string, Strike> strike;  // by row; empty when the sweep was not run
};

struct Run {
    std::string command;
    std::string commit;
    std::string strike_commit;  // of the strike summary; empty when the sweep was not run
    int ngspice_runs = 0;
    double minutes = 0;
    int workers = 0;
    unsigned cores = 0;
};

std::string table_csv(const std::vector<CornerTable>& tables);
std::string delays_csv(const std::vector<CornerTable>& tables);
std::string table_text(const CornerTable& table);
std::string table_rst(const std::vector<CornerTable>& tables, const Run& run, const std::vector<Tree>& trees);

// ---- whole study --------------------------------------------------------------------
struct Plan {
    std::vector<const Row*> rows;  // kit first
    std::vector<spice::Corner> corners;
    std::filesystem::path extracted;  // CELL.spice
    std::filesystem::path lef;        // the library LEF
    std::filesystem::path kit_lef;
    std::filesystem::path runs;
    std::filesystem::path strike;     // summary.csv of the full strike sweep, read when present
    std::filesystem::path trees;      // ROW/tree.txt and ROW/sta_CORNER.txt of make trees
    int workers = 1;
};

// Every deck of every row and corner in one pool; throws std::runtime_error
// naming a missing netlist or routed tree before any run. The strike figures
// come from plan.strike when that file exists, and a summary that lacks a row
// or corner of the plan is an error. The routed trees of every row are read
// from plan.trees into *trees.
std::vector<CornerTable> run(const Plan& plan, int* ngspice_runs, std::string* strike_commit = nullptr,
                             std::vector<Tree>* trees = nullptr);

}  // namespace zurad::study
