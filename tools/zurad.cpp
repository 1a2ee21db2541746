// =============================================================================
// zurad.cpp : the zurad command
// =============================================================================
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "cells/views.hpp"
#include "char/characterise.hpp"
#include "char/views.hpp"
#include "logic/d2ra.hpp"
#include "logic/truth.hpp"
#include "spice/corner.hpp"
#include "spice/runner.hpp"
#include "strike/strike.hpp"
#include "study/study.hpp"
#include "study/trees.hpp"

namespace fs = std::filesystem;
using zurad::cells::open_text;

namespace {

const char* const kUsage =
    "usage: zurad cells [--out DIR] [--cells DIR] [CELL ...]\n"
    "  cells   draw the cells (default: all) from their plans and the schematics in\n"
    "          --cells DIR (default: cells) into DIR/gds, DIR/lef/zurad.lef and DIR/layout\n"
    "          (--out DIR, default: build)\n"
    "usage: zurad char [--out DIR] [--cells DIR] [--extracted DIR] [--limits FILE]\n"
    "                  [--corner NAME] [--jobs N] [--stepping fixed|adaptive] [--kit] [CELL ...]\n"
    "  char    characterise the cells (default: all) on their extracted netlists\n"
    "          (--extracted DIR, default: build/extracted) at the corners of\n"
    "          --limits FILE (default: signoff/zurad.limits.toml), and write\n"
    "          DIR/lib/LIBRARY.lib for each corner and DIR/verilog/CELL.v; with no\n"
    "          cell named, the kit cells sg13g2_and2_1, sg13g2_nand2_1 and\n"
    "          sg13g2_inv_1 go to the reference Liberty DIR/ref/lib/LIBRARY.lib, which\n"
    "          is not shipped; --kit takes only the named kit cells; --stepping fixed\n"
    "          runs the fixed steps and the deck layout of the two-corner library,\n"
    "          for the benchmark (default: adaptive)\n"
    "usage: zurad truth [--out DIR] [--extracted DIR] [--limits FILE] [--jobs N] [CELL ...]\n"
    "       zurad truth --signoff CELL\n"
    "  truth   every input point of the D2RA cells (default: all) on their extracted\n"
    "          netlists at typ and slow, read by the checker, into\n"
    "          DIR/truth/CELL_CORNER.csv; --signoff runs one corner as a signoff\n"
    "          bench command and prints points_off_rail and checker_findings\n"
    "usage: zurad check [--cells DIR] [CELL ...]\n"
    "  check   the checker on the switch-level table of every D2RA schematic\n"
    "          (default: all), and that table against the cell's model\n"
    "usage: zurad study [--out DIR] [--config FILE] [--extracted DIR] [--limits FILE]\n"
    "                   [--corner NAME] [--jobs N] [--strike FILE] [--trees DIR] [ROW ...]\n"
    "  study   extract every cell of the rows (default: all; the kit row always)\n"
    "          with signoff extract on --config FILE (default: signoff/zurad.toml),\n"
    "          or take the netlists of --extracted DIR, run the study decks at the\n"
    "          typ and slow corners of --limits FILE and write DIR/study/study.csv, delays.csv,\n"
    "          trees.csv, study.rst and study.txt, with the strike figures of\n"
    "          --strike FILE (default: DIR/strike/summary.csv) when it exists and the\n"
    "          routed trees of --trees DIR (default: DIR/trees, from make trees);\n"
    "          rows: kit d2ra tmr filter_short filter_long\n"
    "usage: zurad strike [--out DIR] [--extracted DIR] [--layout DIR] [--limits FILE]\n"
    "                    [--jobs N] [--smoke]\n"
    "  strike  strike every diffusion node of every study row on the extracted\n"
    "          netlists (--extracted DIR, default: build/extracted) in every steady\n"
    "          state at the typ and slow corners of --limits FILE, and write DIR/strike/summary.csv,\n"
    "          cases.csv, undetected.csv, ROW_CORNER.csv, strike.rst and strike.txt;\n"
    "          --smoke runs the fixed smoke set (kit and D2RA rows, a=1 c=1, typ)\n"
    "          into DIR/strike/smoke\n";

// ---- command line ----------------------------------------------------------------
struct Arguments {
    std::map<std::string, std::string> values;  // --option value
    std::set<std::string> flags;                // --flag
    std::vector<std::string> names;

    std::string value(const std::string& option, const std::string& fallback) const {
        const auto found = values.find(option);
        return found == values.end() ? fallback : found->second;
    }

    int count(const std::string& option, int fallback) const {
        const auto found = values.find(option);
        if (found == values.end()) return fallback;
        const int result = std::atoi(found->second.c_str());
        if (result < 1) throw std::invalid_argument(option + " takes a count");
        return result;
    }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued,
                          const std::set<std::string>& flags = {}) {
    Arguments parsed;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (valued.count(arg)) {
            if (i + 1 >= args.size()) throw std::invalid_argument(arg + " needs a value");
            parsed.values[arg] = args[++i];
        } else if (flags.count(arg)) {
            parsed.flags.insert(arg);
        } else if (!arg.empty() && arg[0] == '-') {
            throw std::invalid_argument("unknown option " + arg);
        } else {
            parsed.names.push_back(arg);
        }
    }
    return parsed;
}

int cells_command(const std::vector<std::string>& args) {
    const Arguments parsed = parse_arguments(args, {"--out", "--cells"});
    const fs::path out_dir = parsed.value("--out", "build");
    const fs::path schematics = parsed.value("--cells", "cells");
    std::vector<std::string> names = parsed.names;
    if (names.empty()) {
        for (const auto& entry : zurad::cells::library()) names.push_back(entry.name);
    }

    std::vector<const zurad::cells::Entry*> entries;
    for (const auto& name : names) entries.push_back(&zurad::cells::find(name));
    zurad::cells::write_views(entries, schematics, out_dir, std::cout);
    return 0;
}

int char_command(const std::vector<std::string>& args) {
    namespace ch = zurad::characteriser;
    const Arguments parsed =
        parse_arguments(args, {"--out", "--cells", "--extracted", "--limits", "--corner", "--jobs", "--stepping"}, {"--kit"});
    const fs::path out_dir = parsed.value("--out", "build");
    const fs::path schematics = parsed.value("--cells", "cells");
    const fs::path extracted = parsed.value("--extracted", "build/extracted");
    const std::string limits = parsed.value("--limits", "signoff/zurad.limits.toml");
    const std::string only_corner = parsed.value("--corner", "");
    const int workers = parsed.count("--jobs", zurad::spice::default_workers());
    const bool kit = parsed.flags.count("--kit") != 0;
    const std::string stepping = parsed.value("--stepping", "adaptive");
    if (stepping != "fixed" && stepping != "adaptive") throw std::invalid_argument("--stepping takes fixed or adaptive, not " + stepping);

    if (kit && parsed.names.empty()) throw std::invalid_argument("--kit needs the kit cells named");

    // library cells, then kit cells of the reference Liberty
    std::vector<std::string> names;
    std::vector<std::string> kit_names;
    if (kit) {
        kit_names = parsed.names;
    } else if (parsed.names.empty()) {
        for (const auto& entry : zurad::cells::library()) names.push_back(entry.name);
        kit_names = ch::kit_cells();
    } else {
        names = parsed.names;
    }

    ch::Plan plan;
    for (const auto& corner : zurad::spice::read_corners(limits)) {
        if (only_corner.empty() || corner.name == only_corner) plan.corners.push_back(corner);
    }
    if (plan.corners.empty()) throw std::invalid_argument("no corner named " + only_corner + " in " + limits);
    for (const auto& name : names) plan.cells.push_back(ch::library_cell(name, schematics));
    for (const auto& name : kit_names) plan.cells.push_back(ch::kit_cell(name, extracted / (name + ".spice")));
    plan.extracted = extracted;
    plan.runs = out_dir / "runs";
    plan.workers = workers;
    plan.stepping = stepping == "fixed" ? ch::Stepping::fixed : ch::Stepping::adaptive;

    const auto data = ch::characterise(plan, std::cout);

    // The reference Liberty goes to its own folder, apart from the shipped
    // views that sign-off compares with lib/ and verilog/.
    auto write_library = [&](const std::vector<ch::CellData>& cells, ch::Library library, const fs::path& dir,
                             const zurad::spice::Corner& corner) {
        if (cells.empty()) return;
        fs::create_directories(dir);
        const fs::path path = dir / (ch::library_name(library, corner) + ".lib");
        open_text(path) << ch::liberty(cells, corner, library);
        std::cout << "wrote " << path.string() << "\n";
    };
    const auto split = static_cast<std::ptrdiff_t>(names.size());
    for (std::size_t corner = 0; corner < plan.corners.size(); ++corner) {
        const auto& all = data[corner];
        const std::vector<ch::CellData> shipped(all.begin(), all.begin() + split);
        const std::vector<ch::CellData> reference(all.begin() + split, all.end());
        write_library(shipped, ch::Library::shipped, out_dir / "lib", plan.corners[corner]);
        write_library(reference, ch::Library::kit_reference, out_dir / "ref" / "lib", plan.corners[corner]);
    }
    // Verilog delays come from the typ tables alone, whatever the other corners.
    std::size_t typ = plan.corners.size();
    for (std::size_t corner = 0; corner < plan.corners.size(); ++corner) {
        if (plan.corners[corner].name == "typ") typ = corner;
    }
    if (!names.empty() && typ == plan.corners.size()) std::cout << "no typ corner in this run, so no Verilog was written\n";
    if (!names.empty() && typ < plan.corners.size()) {
        fs::create_directories(out_dir / "verilog");
        for (std::size_t i = 0; i < names.size(); ++i) {
            const ch::CellData& cell = data[typ][i];
            const fs::path path = out_dir / "verilog" / (cell.cell.name + ".v");
            open_text(path) << ch::verilog(cell, plan.corners[typ].name);
            std::cout << "wrote " << path.string() << "\n";
        }
    }
    return 0;
}

std::vector<std::string> d2ra_cells(const std::vector<std::string>& names) {
    if (!names.empty()) return names;
    std::vector<std::string> result;
    for (const auto& entry : zurad::cells::library()) {
        if (entry.d2ra) result.push_back(entry.name);
    }
    if (result.empty()) throw std::runtime_error("the library holds no D2RA cell");
    return result;
}

void print_findings(const std::string& cell, const std::vector<zurad::logic::Finding>& findings) {
    for (const auto& finding : findings) std::cout << cell << ": " << finding.point << ": " << finding.problem << "\n";
}

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0') throw std::runtime_error(std::string(name) + " is not set");
    return value;
}

// The truth tables, the study and the strike sweep stay at typ and slow. The
// other corners of the limits file serve Liberty and the sign-off benches.
std::vector<zurad::spice::Corner> study_corners(const std::string& limits) {
    std::vector<zurad::spice::Corner> kept;
    for (const auto& corner : zurad::spice::read_corners(limits)) {
        if (corner.name == "typ" || corner.name == "slow") kept.push_back(corner);
    }
    if (kept.size() != 2) throw std::invalid_argument(limits + " lacks the typ or the slow corner");
    return kept;
}

// ---- truth, as a signoff bench command ------------------------------------------
int truth_signoff(const std::string& name) {
    namespace lg = zurad::logic;
    const lg::TruthCell cell = lg::truth_cell(name, "cells");
    const fs::path dir = environment("SIGNOFF_DIR");
    const double vdd = std::stod(environment("SIGNOFF_VDD"));
    const auto job = lg::truth_job(cell, fs::absolute(environment("SIGNOFF_HEADER")).string(),
                                   fs::absolute(environment("SIGNOFF_NETLIST")).string(), vdd, "truth_" + name);
    const auto results = zurad::spice::run_jobs({job}, dir, 1);
    const lg::Truth truth = lg::read_truth(cell, results.front(), vdd);
    open_text(dir / (name + "_truth.csv")) << lg::truth_csv(truth, cell);
    print_findings(name, truth.findings);
    std::cout << "points_off_rail = " << truth.points_off_rail << "\n";
    std::cout << "checker_findings = " << truth.findings.size() << "\n";
    return 0;
}

int truth_command(const std::vector<std::string>& args) {
    namespace lg = zurad::logic;
    const Arguments parsed = parse_arguments(args, {"--out", "--extracted", "--limits", "--jobs", "--signoff"});
    if (parsed.values.count("--signoff")) {
        if (args.size() != 2) throw std::invalid_argument("--signoff takes one cell and nothing else");
        return truth_signoff(parsed.values.at("--signoff"));
    }
    const fs::path out_dir = parsed.value("--out", "build");
    const fs::path extracted = parsed.value("--extracted", "build/extracted");
    const std::string limits = parsed.value("--limits", "signoff/zurad.limits.toml");
    const int workers = parsed.count("--jobs", zurad::spice::default_workers());
    const std::vector<std::string>& names = parsed.names;

    const auto corners = study_corners(limits);
    fs::create_directories(out_dir / "truth");
    std::vector<lg::TruthCell> cells;
    std::vector<zurad::spice::Job> jobs;
    std::vector<std::pair<const lg::TruthCell*, const zurad::spice::Corner*>> keys;
    for (const auto& name : d2ra_cells(names)) cells.push_back(lg::truth_cell(name, "cells"));

    // pin exchanges are read once, at typ
    const std::size_t plain = cells.size();
    for (std::size_t i = 0; i < plain; ++i) {
        for (const auto& reading : zurad::cells::find(cells[i].name).readings) cells.push_back(lg::reading_of(cells[i], reading));
    }

    for (const auto& corner : corners) {
        const fs::path header = out_dir / "truth" / (corner.name + "_models.spice");
        open_text(header) << zurad::spice::model_header(corner);
        for (const auto& cell : cells) {
            if (!cell.reading.empty() && corner.name != "typ") continue;
            const fs::path netlist = extracted / (cell.name + ".spice");
            if (!fs::exists(netlist)) throw std::runtime_error("no extracted netlist " + netlist.string() + " (signoff extract)");
            const std::string stem = cell.name + (cell.reading.empty() ? "" : "_" + cell.reading) + "_" + corner.name;
            jobs.push_back(lg::truth_job(cell, fs::absolute(header).string(), fs::absolute(netlist).string(), corner.vdd,
                                         "truth_" + stem));
            keys.emplace_back(&cell, &corner);
        }
    }
    const auto results = zurad::spice::run_jobs(jobs, out_dir / "runs", workers);

    int failed = 0;
    for (std::size_t i = 0; i < results.size(); ++i) {
        const auto& [cell, corner] = keys[i];
        const lg::Truth truth = lg::read_truth(*cell, results[i], corner->vdd);
        const std::string stem = cell->name + (cell->reading.empty() ? "" : "_" + cell->reading) + "_" + corner->name;
        const fs::path path = out_dir / "truth" / (stem + ".csv");
        open_text(path) << lg::truth_csv(truth, *cell);
        print_findings(lg::label(*cell) + " at " + corner->name, truth.findings);
        std::cout << lg::label(*cell) << " at " << corner->name << ": " << truth.rows.size() << " points, "
                  << truth.points_off_rail << " off their rail, " << truth.findings.size() << " checker findings ("
                  << path.string() << ")\n";
        if (truth.points_off_rail != 0 || !truth.findings.empty()) ++failed;
    }
    return failed == 0 ? 0 : 1;
}

// ---- checker on the schematics ---------------------------------------------------
int check_command(const std::vector<std::string>& args) {
    namespace lg = zurad::logic;
    const Arguments parsed = parse_arguments(args, {"--cells"});
    const fs::path schematics = parsed.value("--cells", "cells");
    const std::vector<std::string>& names = parsed.names;
    int failed = 0;
    for (const auto& name : d2ra_cells(names)) {
        const lg::TruthCell plain = lg::truth_cell(name, schematics.string());
        const auto schematic = zurad::cells::schematic_of(zurad::cells::find(name), schematics);
        std::vector<lg::TruthCell> readings{plain};
        for (const auto& reading : zurad::cells::find(name).readings) readings.push_back(lg::reading_of(plain, reading));

        for (const auto& cell : readings) {
            const std::string shown = lg::label(cell);
            const lg::Table table = lg::switch_table(schematic, cell.inputs);
            const auto findings = lg::check(table, lg::correct_function(cell));
            const auto unlike = lg::differing_points(table, lg::model_table(cell));
            print_findings(shown, findings);
            for (const auto& point : unlike) std::cout << shown << ": " << point << ": schematic differs from the model\n";
            std::cout << shown << ": " << table.rows.size() << " points, " << findings.size() << " checker findings, "
                      << unlike.size() << " points unlike the model\n";
            if (!findings.empty() || !unlike.empty()) ++failed;
        }
    }
    return failed == 0 ? 0 : 1;
}

// ---- study of the topologies ------------------------------------------------------
std::string commit() {
    std::string text;
    if (FILE* pipe = popen("git describe --always --dirty 2>/dev/null", "r")) {
        char buffer[128];
        while (fgets(buffer, sizeof buffer, pipe) != nullptr) text += buffer;
        if (pclose(pipe) != 0) text.clear();
    }
    while (!text.empty() && (text.back() == '\n' || text.back() == ' ')) text.pop_back();
    return text.empty() ? "unknown (git describe failed)" : text;
}

int study_command(const std::vector<std::string>& args) {
    namespace st = zurad::study;
    const Arguments parsed =
        parse_arguments(args, {"--out", "--config", "--extracted", "--limits", "--corner", "--jobs", "--strike", "--trees"});
    const fs::path out_dir = parsed.value("--out", "build");
    const std::string config = parsed.value("--config", "signoff/zurad.toml");
    const std::string limits = parsed.value("--limits", "signoff/zurad.limits.toml");
    const std::string only_corner = parsed.value("--corner", "");
    const int workers = parsed.count("--jobs", zurad::spice::default_workers());

    st::Plan plan;
    plan.rows.push_back(&st::find_row("kit"));
    for (const auto& name : parsed.names.empty() ? std::vector<std::string>{"d2ra", "tmr", "filter_short", "filter_long"}
                                                 : parsed.names) {
        const st::Row* row = &st::find_row(name);
        if (std::find(plan.rows.begin(), plan.rows.end(), row) == plan.rows.end()) plan.rows.push_back(row);
    }
    for (const auto& corner : study_corners(limits)) {
        if (only_corner.empty() || corner.name == only_corner) plan.corners.push_back(corner);
    }
    if (plan.corners.empty()) throw std::invalid_argument("no corner named " + only_corner + " in " + limits);

    if (parsed.values.count("--extracted")) {
        plan.extracted = parsed.values.at("--extracted");
    } else {
        std::string command = "signoff extract " + config;
        for (const auto& cell : st::cells_of(plan.rows)) command += " " + cell;
        std::cout << command << "\n" << std::flush;
        if (std::system(command.c_str()) != 0) throw std::runtime_error("signoff extract failed");
        plan.extracted = "build/extracted";
    }
    plan.lef = out_dir / "lef" / zurad::cells::kLibraryLef;
    plan.kit_lef = fs::path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
    plan.runs = out_dir / "runs";
    plan.strike = parsed.value("--strike", (out_dir / "strike" / "summary.csv").string());
    plan.trees = parsed.value("--trees", (out_dir / "trees").string());
    plan.workers = workers;

    const auto start = std::chrono::steady_clock::now();
    int ngspice_runs = 0;
    std::string strike_commit;
    std::vector<st::Tree> trees;
    const auto tables = st::run(plan, &ngspice_runs, &strike_commit, &trees);
    const double minutes = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / 60;

    st::Run run;
    run.command = "zurad study";
    for (const auto& arg : args) run.command += " " + arg;
    run.commit = commit();
    run.strike_commit = strike_commit;
    run.ngspice_runs = ngspice_runs;
    run.minutes = minutes;
    run.workers = workers;
    run.cores = zurad::spice::available_cores();

    const fs::path dir = out_dir / "study";
    fs::create_directories(dir);
    open_text(dir / "study.csv") << st::table_csv(tables);
    open_text(dir / "delays.csv") << st::delays_csv(tables);
    open_text(dir / "trees.csv") << st::trees_csv(trees, plan.corners);
    open_text(dir / "study.rst") << st::table_rst(tables, run, trees);
    std::ostringstream text;
    for (const auto& table : tables) text << "\n" << st::table_text(table);
    for (const auto& corner : plan.corners) text << "\n" << st::trees_text(trees, corner);
    text << "\nstrike figures: "
         << (strike_commit.empty() ? "not run, the full sweep (zurad strike) runs in make alone"
                                   : "full sweep at commit " + strike_commit + ", " + plan.strike.string())
         << "\nzurad study: " << ngspice_runs << " ngspice runs in " << std::fixed << std::setprecision(1) << minutes
         << " min on " << workers << " workers, " << run.cores << " cores\n";
    open_text(dir / "study.txt") << text.str();
    std::cout << text.str() << "wrote " << (dir / "study.csv").string() << ", " << (dir / "delays.csv").string()
              << ", " << (dir / "trees.csv").string() << ", " << (dir / "study.rst").string() << ", " << (dir / "study.txt").string() << "\n";
    return 0;
}

// ---- strike sweep -----------------------------------------------------------------
int strike_command(const std::vector<std::string>& args) {
    namespace sk = zurad::strike;
    const Arguments parsed =
        parse_arguments(args, {"--out", "--extracted", "--layout", "--limits", "--jobs"}, {"--smoke"});
    if (!parsed.names.empty()) throw std::invalid_argument("zurad strike takes no cell or row names");
    const fs::path out_dir = parsed.value("--out", "build");
    const fs::path layout = parsed.value("--layout", "build/layout");
    const std::string limits = parsed.value("--limits", "signoff/zurad.limits.toml");
    const bool smoke = parsed.flags.count("--smoke") > 0;
    const int workers = parsed.count("--jobs", zurad::spice::default_workers());

    sk::Plan plan;
    for (const auto& row : sk::rows()) {
        if (!smoke || row.id == "kit" || row.id == "d2ra") plan.rows.push_back(&row);
    }
    for (const auto& corner : study_corners(limits)) {
        if (!smoke || corner.name == "typ") plan.corners.push_back(corner);
    }
    if (plan.corners.empty()) throw std::invalid_argument("no typ corner in " + limits);
    if (smoke) {
        plan.states.push_back({1, 1});
        plan.label = "strike_smoke";
    }
    plan.extracted = parsed.value("--extracted", "build/extracted");
    plan.runs = out_dir / "runs";
    plan.workers = workers;

    std::map<std::string, sk::HalfSpacing> spacings;
    for (const auto* row : plan.rows) {
        if (!row->dual_rail) continue;
        for (const auto& instance : row->instances) {
            spacings[instance.cell] = sk::read_half_spacing(layout / (instance.cell + ".json"));
        }
    }

    const auto start = std::chrono::steady_clock::now();
    const auto sweep = sk::run(plan);
    sk::Run run;
    run.command = "zurad strike";
    for (const auto& arg : args) run.command += " " + arg;
    run.commit = commit();
    run.scope = smoke ? "smoke" : "full";
    run.minutes = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / 60;
    run.workers = workers;
    run.cores = zurad::spice::available_cores();

    const fs::path dir = smoke ? out_dir / "strike" / "smoke" : out_dir / "strike";
    fs::create_directories(dir);
    open_text(dir / "summary.csv") << sk::summary_csv(sweep, run);
    open_text(dir / "cases.csv") << sk::cases_csv(sweep);
    open_text(dir / "undetected.csv") << sk::undetected_csv(sweep);
    for (const auto& corner : plan.corners) {
        for (const auto* row : plan.rows) {
            open_text(dir / (row->id + "_" + corner.name + ".csv")) << sk::cases_csv(sweep, row->id, corner.name);
        }
    }
    open_text(dir / "strike.rst") << sk::report_rst(sweep, spacings, run);
    const std::string text = sk::summary_text(sweep, spacings, run);
    open_text(dir / "strike.txt") << text;
    std::cout << text << "wrote " << (dir / "summary.csv").string() << ", " << (dir / "cases.csv").string() << ", "
              << (dir / "strike.rst").string() << ", " << (dir / "strike.txt").string() << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty() || args[0] == "help" || args[0] == "--help") {
            std::cout << kUsage;
            return args.empty() ? 2 : 0;
        }
        const std::string command = args[0];
        args.erase(args.begin());
        if (command == "cells") return cells_command(args);
        if (command == "char") return char_command(args);
        if (command == "truth") return truth_command(args);
        if (command == "check") return check_command(args);
        if (command == "study") return study_command(args);
        if (command == "strike") return strike_command(args);
        std::cerr << "zurad: unknown command '" << command << "'\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "zurad: " << error.what() << "\n";
        return 1;
    }
}
