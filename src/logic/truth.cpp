// =============================================================================
// truth.cpp : truth-table deck, levels, model and checker
// =============================================================================
#include "logic/truth.hpp"

#include <algorithm>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "cells/cells.hpp"
#include "cells/views.hpp"
#include "char/function.hpp"
#include "spice/netlist.hpp"

namespace zurad::logic {

namespace {

using spice::lower;

constexpr double kRailShare = 0.10;  // of vdd
constexpr double kSwitchNs = 1.0;
constexpr double kReadNs = 6.0;

std::map<std::string, bool> levels_of(const TruthCell& cell, const std::string& point) {
    std::map<std::string, bool> levels;
    for (std::size_t i = 0; i < cell.inputs.size(); ++i) levels[cell.inputs[i]] = point[i] == '1';
    return levels;
}

char level_of(double low_start, double high_start, double vdd) {
    const auto rail = [&](double value) {
        if (value >= (1 - kRailShare) * vdd) return '1';
        if (value <= kRailShare * vdd) return '0';
        return 'x';
    };
    const char first = rail(low_start);
    return first == rail(high_start) ? first : 'x';
}

}  // namespace

TruthCell truth_cell(const std::string& name, const std::string& schematics) {
    const cells::Entry& entry = cells::find(name);
    if (!entry.d2ra || entry.correct.empty()) throw std::invalid_argument(name + " is no D2RA cell");
    const spice::Subcircuit schematic = cells::schematic_of(entry, schematics);

    TruthCell cell;
    cell.name = name;
    cell.ports = schematic.ports;
    cell.correct = entry.correct;
    for (const auto& output : entry.outputs) {
        if (output.pin == "Y") cell.y_function = output.function;
        if (output.pin == "Z") cell.z_function = output.function;
    }
    if (cell.y_function.empty() || cell.z_function.empty()) throw std::invalid_argument(name + ": Y or Z has no function");
    for (const auto& port : cell.ports) {
        if (port != "VDD" && port != "VSS" && port != "Y" && port != "Z") cell.inputs.push_back(port);
    }
    return cell;
}

TruthCell reading_of(const TruthCell& cell, const cells::Reading& reading) {
    auto sorted = reading.inputs;
    auto own = cell.inputs;
    std::sort(sorted.begin(), sorted.end());
    std::sort(own.begin(), own.end());
    if (sorted != own) throw std::invalid_argument(cell.name + ": reading " + reading.name + " does not drive every input once");
    if (reading.name.empty() || reading.correct.empty()) throw std::invalid_argument(cell.name + ": a reading needs a name and a function");
    const characteriser::Function correct(reading.correct);
    for (const auto& pin : correct.pins()) {
        bool leading = false;
        for (std::size_t i = 0; i < reading.inputs.size(); i += 2) leading = leading || reading.inputs[i] == pin;
        if (!leading) throw std::invalid_argument(cell.name + ": reading " + reading.name + " names " + pin + ", which carries no leading input");
    }
    TruthCell exchanged = cell;
    exchanged.inputs = reading.inputs;
    exchanged.correct = reading.correct;
    exchanged.reading = reading.name;
    return exchanged;
}

std::string label(const TruthCell& cell) { return cell.reading.empty() ? cell.name : cell.name + "/" + cell.reading; }

Function correct_function(const TruthCell& cell) {
    const characteriser::Function z(cell.correct);
    std::vector<std::string> leading;
    for (std::size_t i = 0; i < cell.inputs.size(); i += 2) leading.push_back(cell.inputs[i]);
    return [z, leading](const std::vector<bool>& literals) {
        if (literals.size() != leading.size()) throw std::invalid_argument("wrong number of literals");
        std::map<std::string, bool> levels;
        for (std::size_t i = 0; i < leading.size(); ++i) levels[leading[i]] = literals[i];
        return z(levels);
    };
}

Table model_table(const TruthCell& cell) {
    const characteriser::Function y(cell.y_function);
    const characteriser::Function z(cell.z_function);
    Table table;
    table.inputs = cell.inputs;
    for (const auto& point : all_points(cell.inputs.size())) {
        const auto levels = levels_of(cell, point);
        table.rows[point] = Outputs{y(levels) ? '1' : '0', z(levels) ? '1' : '0'};
    }
    return table;
}

spice::Job truth_job(const TruthCell& cell, const std::string& header, const std::string& netlist, double vdd,
                     const std::string& name) {
    std::ostringstream deck;
    std::ostringstream measures;
    const auto ramp = [&](bool up) {
        std::ostringstream wave;
        wave << "pwl(0 " << (up ? 0 : vdd) << " " << kSwitchNs << "n " << (up ? 0 : vdd) << " " << kSwitchNs + 0.05 << "n "
             << (up ? vdd : 0) << ")";
        return wave.str();
    };
    deck << "* zurad truth: " << cell.name << "\n"
         << ".include " << header << "\n"
         << ".include " << netlist << "\n"
         << "vdd vdd 0 " << vdd << "\n"
         << "vup up 0 " << ramp(true) << "\n"
         << "vdown down 0 " << ramp(false) << "\n";

    spice::Job job;
    job.name = name;
    const auto points = all_points(cell.inputs.size());
    for (std::size_t j = 0; j < points.size(); ++j) {
        for (int start = 0; start < 2; ++start) {
            const std::string k = std::to_string(2 * j + static_cast<std::size_t>(start));
            deck << "x" << k;
            for (const auto& port : cell.ports) {
                if (port == "VDD") {
                    deck << " vdd";
                } else if (port == "VSS") {
                    deck << " 0";
                } else if (port == "Y" || port == "Z") {
                    deck << " " << lower(port) << "_" << k;
                } else {
                    std::size_t index = 0;
                    while (cell.inputs[index] != port) ++index;
                    const bool high = points[j][index] == '1';
                    if (start == 0) deck << (high ? " up" : " 0");
                    else deck << (high ? " vdd" : " down");
                }
            }
            deck << " " << cell.name << "\n";
            for (const char* output : {"y", "z"}) {
                const std::string figure = std::string(output) + "_" + k;
                measures << ".meas tran " << figure << " find v(" << figure << ") at=" << kReadNs << "n\n";
                job.wanted.push_back(figure);
            }
        }
    }
    deck << ".tran 20p " << kReadNs + 0.1 << "n\n" << measures.str() << ".end\n";
    job.deck = deck.str();
    return job;
}

Truth read_truth(const TruthCell& cell, const spice::Result& result, double vdd) {
    const auto figure = [&](const std::string& name) {
        const auto found = result.figures.find(name);
        if (found == result.figures.end()) throw std::runtime_error(result.name + ": figure " + name + " is missing");
        return found->second;
    };
    Truth truth;
    truth.table.inputs = cell.inputs;
    const Table model = model_table(cell);
    const auto points = all_points(cell.inputs.size());
    for (std::size_t j = 0; j < points.size(); ++j) {
        TruthRow row;
        row.point = points[j];
        row.y_from_low = figure("y_" + std::to_string(2 * j));
        row.z_from_low = figure("z_" + std::to_string(2 * j));
        row.y_from_high = figure("y_" + std::to_string(2 * j + 1));
        row.z_from_high = figure("z_" + std::to_string(2 * j + 1));
        row.level = Outputs{level_of(row.y_from_low, row.y_from_high, vdd), level_of(row.z_from_low, row.z_from_high, vdd)};
        row.model = model.rows.at(points[j]);
        if (row.level != row.model) ++truth.points_off_rail;
        truth.table.rows[points[j]] = row.level;
        truth.rows.push_back(row);
    }
    truth.findings = check(truth.table, correct_function(cell));
    return truth;
}

std::string truth_csv(const Truth& truth, const TruthCell& cell) {
    std::ostringstream out;
    out << "# " << label(cell) << ": inputs ";
    for (const auto& input : cell.inputs) out << input;
    out << "; levels within 10% of a rail after both starts, else x\n";
    out << "point,class,y_from_low,z_from_low,y_from_high,z_from_high,y,z,model_y,model_z\n";
    out << std::fixed << std::setprecision(4);
    for (const auto& row : truth.rows) {
        const char* kind = "faulty";
        switch (classify(row.point)) {
        case PointClass::correct: kind = "correct"; break;
        case PointClass::gravity_zero: kind = "gravity_zero"; break;
        case PointClass::gravity_one: kind = "gravity_one"; break;
        default: break;
        }
        out << row.point << "," << kind << "," << row.y_from_low << "," << row.z_from_low << "," << row.y_from_high << ","
            << row.z_from_high << "," << row.level.y << "," << row.level.z << "," << row.model.y << "," << row.model.z << "\n";
    }
    return out.str();
}

}  // namespace zurad::logic
