// =============================================================================
// report.cpp : strike tables, case lists and the study's reading
// =============================================================================
#include <algorithm>
#include <iomanip>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "spice/netlist.hpp"
#include "strike/strike.hpp"

namespace zurad::strike {

namespace fs = std::filesystem;
using spice::number;
using spice::read_text;

namespace {

std::string plain(const std::optional<double>& charge_fc) {
    if (!charge_fc) return "none";
    std::ostringstream out;
    out << std::setprecision(6) << *charge_fc;
    return out.str();
}

std::string trials_text(const Search& search) {
    std::ostringstream out;
    for (std::size_t k = 0; k < search.trials().size(); ++k) {
        const Trial& trial = search.trials()[k];
        out << (k ? ";" : "") << std::setprecision(6) << trial.charge_fc << ":" << outcome_name(trial.outcome);
    }
    return out.str();
}

std::string microns(int nm) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(2) << nm / 1000.0;
    return out.str();
}

// half spacings of the row's D2RA cells, or "-"
std::string spacing_text(const study::Row& row, const std::map<std::string, HalfSpacing>& spacings) {
    std::string text;
    for (const auto& instance : row.instances) {
        const auto found = spacings.find(instance.cell);
        if (found == spacings.end()) continue;
        if (!text.empty()) text += ", ";
        text += microns(found->second.any_nm) + " / " + microns(found->second.opposite_nm);
    }
    return text.empty() ? "-" : text;
}

std::string settings_text() {
    std::ostringstream out;
    out << "one node struck a case, tau1 " << number(study::kTau1Ps) << " ps, tau2 " << number(study::kTau2Ps) << " ps, ladder";
    for (const double rung : kLadderFc) out << " " << rung;
    out << " fC, " << kRounds << " bisection rounds, outputs watched " << number(kWatchNs) << " ns";
    return out.str();
}

std::vector<std::vector<std::string>> figure_cells(const Sweep& sweep, const std::string& corner,
                                                   const std::map<std::string, HalfSpacing>& spacings) {
    std::vector<std::vector<std::string>> cells{{"row", "cases", "worst critical (fC)", "least undetected (fC)",
                                                 "undetected", "non-monotonic", "half spacing (um)"}};
    for (const auto& summary : sweep.summaries) {
        if (summary.corner.name != corner) continue;
        cells.push_back({summary.row->title, std::to_string(summary.cases),
                         charge_text(summary.worst_critical_fc, summary.critical_at_floor),
                         charge_text(summary.least_undetected_fc, summary.undetected_at_floor),
                         std::to_string(summary.undetected.size()), std::to_string(summary.non_monotonic.size()),
                         spacing_text(*summary.row, spacings)});
    }
    return cells;
}

std::vector<std::string> corners_of(const Sweep& sweep) {
    std::vector<std::string> corners;
    for (const auto& summary : sweep.summaries) {
        if (std::find(corners.begin(), corners.end(), summary.corner.name) == corners.end()) {
            corners.push_back(summary.corner.name);
        }
    }
    return corners;
}

std::string title(const std::string& text, char rule) { return text + "\n" + std::string(text.size(), rule) + "\n\n"; }

}  // namespace

// ---- layout report ------------------------------------------------------------------------
HalfSpacing read_half_spacing(const fs::path& report) {
    const std::string text = read_text(report);
    static const std::regex field(R"re("half_spacing_nm":\s*\{\s*"any":\s*(\d+),\s*"opposite_polarity":\s*(\d+)\s*\})re");
    std::smatch match;
    if (!std::regex_search(text, match, field)) throw std::invalid_argument(report.string() + ": no half_spacing_nm");
    return {std::stoi(match[1].str()), std::stoi(match[2].str())};
}

// ---- csv ------------------------------------------------------------------------------
std::string cases_csv(const Sweep& sweep, const std::string& row, const std::string& corner) {
    std::ostringstream out;
    out << "corner,row,state,instance,cell,node,sense,critical_fc,undetected_fc,non_monotonic,trials\n";
    for (const auto& result : sweep.results) {
        if ((!row.empty() && result.row->id != row) || (!corner.empty() && result.corner != corner)) continue;
        out << result.corner << "," << result.row->id << "," << result.state.key() << "," << result.strike.instance << ","
            << result.strike.cell << "," << result.strike.node << "," << sense_name(result.strike.sense) << ","
            << plain(result.search.critical_fc()) << "," << plain(result.search.undetected_fc()) << ","
            << (result.search.non_monotonic() ? "yes" : "no") << "," << trials_text(result.search) << "\n";
    }
    return out.str();
}

std::string undetected_csv(const Sweep& sweep) {
    std::ostringstream out;
    out << "corner,row,instance,cell,node,state,sense,undetected_fc\n";
    for (const auto& summary : sweep.summaries) {
        for (const auto* result : summary.undetected) {
            out << summary.corner.name << "," << summary.row->id << "," << result->strike.instance << ","
                << result->strike.cell << "," << result->strike.node << "," << result->state.key() << ","
                << sense_name(result->strike.sense) << "," << plain(result->search.undetected_fc()) << "\n";
        }
    }
    return out.str();
}

std::string summary_csv(const Sweep& sweep, const Run& run) {
    std::ostringstream out;
    out << "corner,row,cases,worst_critical_fc,least_undetected_fc,undetected,non_monotonic,tau1_ps,tau2_ps,scope,commit\n";
    for (const auto& summary : sweep.summaries) {
        out << summary.corner.name << "," << summary.row->id << "," << summary.cases << ","
            << charge_text(summary.worst_critical_fc, summary.critical_at_floor) << ","
            << charge_text(summary.least_undetected_fc, summary.undetected_at_floor) << "," << summary.undetected.size()
            << "," << summary.non_monotonic.size() << "," << number(study::kTau1Ps) << "," << number(study::kTau2Ps) << ","
            << run.scope << "," << run.commit << "\n";
    }
    return out.str();
}

std::map<std::string, std::map<std::string, Figures>> read_summary(const fs::path& path) {
    std::istringstream lines(read_text(path));
    std::string line;
    const std::string header =
        "corner,row,cases,worst_critical_fc,least_undetected_fc,undetected,non_monotonic,tau1_ps,tau2_ps,scope,commit";
    if (!std::getline(lines, line) || line != header) throw std::invalid_argument(path.string() + ": not a strike summary");
    std::map<std::string, std::map<std::string, Figures>> figures;
    int number_of_line = 1;
    while (std::getline(lines, line)) {
        ++number_of_line;
        std::vector<std::string> fields;
        std::istringstream parts(line);
        for (std::string field; std::getline(parts, field, ',');) fields.push_back(field);
        const std::string where = path.string() + ":" + std::to_string(number_of_line) + ": ";
        if (fields.size() != 11) throw std::invalid_argument(where + "expected 11 fields");
        if (fields[9] != "full") throw std::invalid_argument(where + "scope " + fields[9] + ", not the full sweep");
        if (fields[7] != number(study::kTau1Ps) || fields[8] != number(study::kTau2Ps)) {
            throw std::invalid_argument(where + "made with other time constants");
        }
        const std::string& count = fields[5];
        if (count.empty() || count.find_first_not_of("0123456789") != std::string::npos || count.size() > 6) {
            throw std::invalid_argument(where + "bad undetected count '" + count + "'");
        }
        const int undetected = std::stoi(count);
        figures[fields[0]][fields[1]] = {fields[3], fields[4], undetected, fields[10]};
    }
    if (figures.empty()) throw std::invalid_argument(path.string() + ": no row");
    return figures;
}

// ---- text -------------------------------------------------------------------------------
std::string summary_text(const Sweep& sweep, const std::map<std::string, HalfSpacing>& spacings, const Run& run) {
    std::ostringstream out;
    out << "strike sweep (" << run.scope << "): " << settings_text() << "\n";
    for (const auto& corner : corners_of(sweep)) {
        out << "\nstrike at " << corner << "\n" << study::text_table(figure_cells(sweep, corner, spacings));
    }
    out << "\nzurad strike: " << sweep.ngspice_runs << " ngspice runs in " << std::fixed << std::setprecision(1) << run.minutes
        << " min on " << run.workers << " workers, " << run.cores << " cores\n";
    return out.str();
}

// ---- generated document ---------------------------------------------------------------------
std::string report_rst(const Sweep& sweep, const std::map<std::string, HalfSpacing>& spacings, const Run& run) {
    std::ostringstream out;
    out << ".. Generated by `" << run.command << "` at commit " << run.commit << ".\n"
        << ".. Do not edit: `make update-strike` copies it from build/strike/strike.rst.\n\n"
        << "=========================\n"
        << "ZURAD strike sweep report\n"
        << "=========================\n\n"
        << "Every node that touches device diffusion in the extracted netlist of every cell of a row is "
        << "struck with a double-exponential current (Design of CMOS logic gates tolerant of single-event effects "
        << "for extreme radiation environments, Section 5.2.3, Equation 5.1) with a collection constant of "
        << number(study::kTau1Ps) << " ps and a track constant of " << number(study::kTau2Ps)
        << " ps. Each case strikes one node. Charge collected by two nodes at once is not simulated. "
        << "An n-diffusion node loses the charge and a p-diffusion node gains it, and a node with both is struck "
        << "in both senses. The row inputs are held by ideal sources in each steady state (the legal ones on the "
        << "D2RA rows), the supplies are ideal, and each output drives " << number(study::kLoadPf) << " pF. The rows "
        << "of the study come first. The TMR row follows again with zr_maj3_2 as its voter, and then the D2RA "
        << "XOR-XNOR2 alone. The strike "
        << "starts at " << number(kStrikeNs) << " ns and the outputs are watched for " << number(kWatchNs)
        << " ns.\n\n"
        << "Each case first takes the ladder";
    for (const double rung : kLadderFc) out << " " << rung;
    out << " fC, then " << kRounds << " rounds of bisection on the logarithm of the charge between the last masked "
        << "and the first unmasked rung. On the D2RA rows a second bisection finds the least undetected charge. "
        << "A D2RA strike is detected when its output pair is equal at some time and never complementary and wrong, "
        << "and undetected when the pair is complementary and wrong at some time. On the single-rail rows an output "
        << "that crosses VDD/2 is undetected. The critical charge of a case is the least charge that is not masked, "
        << "and \"<= 1\" marks a case that is already unmasked on the first rung.\n\n";

    int section = 1;
    for (const auto& corner : corners_of(sweep)) {
        const spice::Corner* about = nullptr;
        for (const auto& summary : sweep.summaries) {
            if (summary.corner.name == corner) about = &summary.corner;
        }
        out << title(std::to_string(section++) + ". Figures at the " + corner + " corner (" + about->process + ", " +
                         number(about->vdd) + " V, " + number(about->temp) + " °C)",
                     '=')
            << "The following table gives the figures of each row at the " << corner
            << " corner. The half spacing of a D2RA cell is the least distance between diffusions of its two halves, "
            << "any and of opposite polarity.\n\n"
            << study::simple_table(figure_cells(sweep, corner, spacings)) << "\n";
    }

    out << title(std::to_string(section++) + ". Undetected cases", '=');
    for (const auto& summary : sweep.summaries) {
        const std::string heading = summary.row->title + " row at " + summary.corner.name;
        if (summary.undetected.empty()) {
            out << "The " << heading << " has no undetected case up to " << number(ladder_top_fc()) << " fC.\n\n";
            continue;
        }
        out << "The following table gives every undetected case of the " << heading
            << " with its least undetected charge.\n\n";
        std::vector<std::vector<std::string>> cells{{"instance", "cell", "node", "state", "sense", "charge (fC)"}};
        for (const auto* result : summary.undetected) {
            cells.push_back({result->strike.instance, result->strike.cell, result->strike.node,
                             result->state.text(summary.row->dual_rail), sense_name(result->strike.sense),
                             charge_text(result->search.undetected_fc(), result->search.at_floor(result->search.undetected_fc()))});
        }
        out << study::simple_table(cells) << "\n";
    }

    out << title(std::to_string(section++) + ". Non-monotonic cases", '=');
    std::vector<std::vector<std::string>> odd{{"row", "corner", "instance", "node", "state", "sense", "trials"}};
    for (const auto& summary : sweep.summaries) {
        for (const auto* result : summary.non_monotonic) {
            odd.push_back({summary.row->title, summary.corner.name, result->strike.instance, result->strike.node,
                           result->state.text(summary.row->dual_rail), sense_name(result->strike.sense),
                           trials_text(result->search)});
        }
    }
    if (odd.size() == 1) {
        out << "No case gave a better outcome at a higher charge.\n\n";
    } else {
        out << "The following table gives every case whose outcome improved at a higher charge, with its trials "
            << "(charge in fC and outcome).\n\n"
            << study::simple_table(odd) << "\n";
    }

    out << title(std::to_string(section) + ". Run", '=') << "The figures were made by ``" << run.command
        << "`` at commit " << run.commit << ", in " << sweep.ngspice_runs << " ngspice runs that took " << std::fixed
        << std::setprecision(1) << run.minutes << " min on " << run.workers << " workers (" << run.cores
        << " cores).\n";
    return out.str();
}

}  // namespace zurad::strike
