// =============================================================================
// views.cpp : Liberty library and Verilog model of characterised cells
// =============================================================================
#include "char/views.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace zurad::characteriser {

namespace {

constexpr std::size_t kStudySlew = 1;  // 0.0966 ns
constexpr std::size_t kStudyLoad = 1;  // 0.0234 pF

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string index_list(const std::array<double, 7>& values) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + number(value);
    return "\"" + text + "\"";
}

void table(std::ostringstream& out, const char* name, const char* templ, const Table& values, const std::string& indent) {
    out << indent << name << " (" << templ << ") {\n"
        << indent << "  index_1 (" << index_list(kSlews) << ");\n"
        << indent << "  index_2 (" << index_list(kLoads) << ");\n"
        << indent << "  values ( \\\n";
    for (std::size_t row = 0; row < values.size(); ++row) {
        std::string line;
        for (double value : values[row]) line += (line.empty() ? "" : ", ") + number(value);
        out << indent << "    \"" << line << "\"" << (row + 1 < values.size() ? ", \\" : " \\") << "\n";
    }
    out << indent << "  );\n" << indent << "}\n";
}

const PinCapacitance& capacitance_of(const CellData& data, const std::string& pin) {
    for (const auto& entry : data.capacitance) {
        if (entry.pin == pin) return entry;
    }
    throw std::invalid_argument(data.cell.name + ": pin " + pin + " has no capacitance");
}

// as the kit gives sg13g2_fill_1: no pins, no leakage
void filler_group(std::ostringstream& out, const CellSpec& cell) {
    out << "  cell (" << cell.name << ") {\n"
        << "    area : " << number(cell.area_um2) << ";\n"
        << "    cell_footprint : \"fill\";\n"
        << "    cell_leakage_power : 0;\n"
        << "    dont_touch : true;\n"
        << "    dont_use : true;\n"
        << "    is_filler_cell : true;\n"
        << "  }\n";
}

void cell_group(std::ostringstream& out, const CellData& data) {
    const CellSpec& cell = data.cell;
    if (cell.filler) {
        filler_group(out, cell);
        return;
    }
    double total = 0;
    for (const auto& entry : data.leakage) total += entry.power_pw;

    out << "  cell (" << cell.name << ") {\n"
        << "    area : " << number(cell.area_um2) << ";\n";
    if (cell.dont_use) out << "    dont_use : true;\n";
    out << "    cell_leakage_power : " << number(total / static_cast<double>(data.leakage.size())) << ";\n";
    for (const auto& entry : data.leakage) {
        out << "    leakage_power () {\n"
            << "      value : " << number(entry.power_pw) << ";\n"
            << "      when : \"" << when_of(cell, entry.state) << "\";\n"
            << "    }\n";
    }
    out << "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n"
        << "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n";

    for (const auto& output : cell.outputs) {
        out << "    pin (" << output.name << ") {\n"
            << "      direction : output;\n"
            << "      function : \"" << output.liberty_text() << "\";\n"
            << "      related_power_pin : VDD;\n"
            << "      related_ground_pin : VSS;\n"
            << "      max_capacitance : " << number(kLoads.back()) << ";\n";
        for (const auto& arc : data.timing) {
            if (arc.output != output.name) continue;
            out << "      timing () {\n"
                << "        related_pin : \"" << arc.pin << "\";\n"
                << "        timing_sense : " << sense_name(arc.sense) << ";\n"
                << "        timing_type : combinational;\n";
            if (arc.has_rise) {
                table(out, "cell_rise", "delay_7x7", arc.cell_rise, "        ");
                table(out, "rise_transition", "delay_7x7", arc.rise_transition, "        ");
            }
            if (arc.has_fall) {
                table(out, "cell_fall", "delay_7x7", arc.cell_fall, "        ");
                table(out, "fall_transition", "delay_7x7", arc.fall_transition, "        ");
            }
            out << "      }\n";
        }
        for (const auto& power : data.power) {
            if (power.output != output.name) continue;
            out << "      internal_power () {\n"
                << "        related_pin : \"" << power.pin << "\";\n";
            table(out, "rise_power", "energy_7x7", power.rise_power, "        ");
            table(out, "fall_power", "energy_7x7", power.fall_power, "        ");
            out << "      }\n";
        }
        out << "    }\n";
    }

    for (const auto& input : cell.inputs) {
        const PinCapacitance& capacitance = capacitance_of(data, input);
        out << "    pin (" << input << ") {\n"
            << "      direction : input;\n"
            << "      related_power_pin : VDD;\n"
            << "      related_ground_pin : VSS;\n"
            << "      max_transition : " << number(kSlews.back()) << ";\n"
            << "      capacitance : " << number(0.5 * (capacitance.rise_pf + capacitance.fall_pf)) << ";\n"
            << "      rise_capacitance : " << number(capacitance.rise_pf) << ";\n"
            << "      fall_capacitance : " << number(capacitance.fall_pf) << ";\n"
            << "    }\n";
    }
    out << "  }\n";
}

}  // namespace

std::string library_name(Library library, const spice::Corner& corner) {
    const std::string stem = spice::library_name(corner);
    if (library == Library::shipped) return stem;
    const std::string prefix = "zurad_";
    if (stem.compare(0, prefix.size(), prefix) != 0 || stem.size() == prefix.size()) {
        throw std::invalid_argument("corner " + corner.name + ": library " + stem + " does not begin with " + prefix);
    }
    return prefix + "kitref_" + stem.substr(prefix.size());
}

std::string liberty(const std::vector<CellData>& cells, const spice::Corner& corner, Library library) {
    const std::string name = library_name(library, corner);
    const char* comment = library == Library::shipped ? "ZURAD single-event-tolerant cells, IHP SG13G2"
                                                      : "IHP SG13G2 kit cells for reference timing, not shipped";
    std::ostringstream out;
    out << "/* Generated by zurad char from the netlists of signoff extract at corner " << corner.name
        << ". Do not edit. */\n"
        << "library (" << name << ") {\n"
        << "  comment : \"" << comment << "\";\n"
        << "  delay_model : table_lookup;\n"
        << "  capacitive_load_unit (1,pf);\n"
        << "  current_unit : \"1uA\";\n"
        << "  leakage_power_unit : \"1pW\";\n"
        << "  pulling_resistance_unit : \"1kohm\";\n"
        << "  time_unit : \"1ns\";\n"
        << "  voltage_unit : \"1V\";\n"
        << "  default_cell_leakage_power : 0;\n"
        << "  default_fanout_load : 1;\n"
        << "  default_inout_pin_cap : 0.006;\n"
        << "  default_input_pin_cap : 0.006;\n"
        << "  default_leakage_power_density : 0;\n"
        << "  default_max_capacitance : " << number(kLoads.back()) << ";\n"
        << "  default_max_transition : " << number(kSlews.back()) << ";\n"
        << "  default_output_pin_cap : 0;\n"
        << "  input_threshold_pct_fall : 50;\n"
        << "  input_threshold_pct_rise : 50;\n"
        << "  nom_process : 1;\n"
        << "  nom_temperature : " << number(corner.temp) << ";\n"
        << "  nom_voltage : " << number(corner.vdd) << ";\n"
        << "  output_threshold_pct_fall : 50;\n"
        << "  output_threshold_pct_rise : 50;\n"
        << "  slew_derate_from_library : 1;\n"
        << "  slew_lower_threshold_pct_fall : 20;\n"
        << "  slew_lower_threshold_pct_rise : 20;\n"
        << "  slew_upper_threshold_pct_fall : 80;\n"
        << "  slew_upper_threshold_pct_rise : 80;\n"
        << "  voltage_map (VDD, " << number(corner.vdd) << ");\n"
        << "  voltage_map (VSS, 0);\n"
        << "  operating_conditions (" << name << ") {\n"
        << "    process : 1;\n"
        << "    temperature : " << number(corner.temp) << ";\n"
        << "    voltage : " << number(corner.vdd) << ";\n"
        << "  }\n"
        << "  default_operating_conditions : " << name << ";\n"
        << "  lu_table_template (delay_7x7) {\n"
        << "    variable_1 : input_net_transition;\n"
        << "    variable_2 : total_output_net_capacitance;\n"
        << "    index_1 (" << index_list(kSlews) << ");\n"
        << "    index_2 (" << index_list(kLoads) << ");\n"
        << "  }\n"
        << "  power_lut_template (energy_7x7) {\n"
        << "    variable_1 : input_transition_time;\n"
        << "    variable_2 : total_output_net_capacitance;\n"
        << "    index_1 (" << index_list(kSlews) << ");\n"
        << "    index_2 (" << index_list(kLoads) << ");\n"
        << "  }\n";
    for (const auto& data : cells) cell_group(out, data);
    out << "}\n";
    return out.str();
}

std::string verilog_expression(const std::string& function) {
    std::string text;
    for (char c : function) {
        if (c == '*') {
            text += " & ";
        } else if (c == '+') {
            text += " | ";
        } else if (c == '\'') {
            throw std::invalid_argument("function \"" + function + "\": write negation with '!'");
        } else if (c == '&' || c == '|' || c == '^') {
            text += std::string(" ") + c + " ";
        } else {
            text += c;
        }
    }
    return text;
}

std::string verilog(const CellData& data, const std::string& corner_name) {
    const CellSpec& cell = data.cell;
    if (cell.filler) {
        return "// Generated by zurad char; a fill cell, which has no logic. Do not edit.\n"
               "`timescale 1ns/1ps\n"
               "`celldefine\n"
               "module " + cell.name + " ();\n"
               "endmodule\n"
               "`endcelldefine\n";
    }
    std::vector<std::string> signals;
    for (const auto& port : cell.ports) {
        if (port != "VDD" && port != "VSS") signals.push_back(port);
    }

    std::ostringstream out;
    out << "// Generated by zurad char; specify delays from the " << corner_name
        << " tables at 0.0966 ns and 0.0234 pF. Do not edit.\n"
        << "`timescale 1ns/1ps\n"
        << "`celldefine\n"
        << "module " << cell.name << " (";
    for (std::size_t i = 0; i < signals.size(); ++i) out << (i ? ", " : "") << signals[i];
    out << ");\n";
    for (const auto& input : cell.inputs) out << "  input " << input << ";\n";
    for (const auto& output : cell.outputs) out << "  output " << output.name << ";\n";
    out << "\n";
    for (const auto& output : cell.outputs) {
        out << "  assign " << output.name << " = " << verilog_expression(output.function.text()) << ";\n";
    }
    out << "\n  specify\n";
    for (const auto& arc : data.timing) {
        const double rise = arc.has_rise ? arc.cell_rise[kStudySlew][kStudyLoad] : arc.cell_fall[kStudySlew][kStudyLoad];
        const double fall = arc.has_fall ? arc.cell_fall[kStudySlew][kStudyLoad] : rise;
        out << "    (" << arc.pin << " => " << arc.output << ") = (" << number(rise) << ", " << number(fall) << ");\n";
    }
    out << "  endspecify\n"
        << "endmodule\n"
        << "`endcelldefine\n";
    return out.str();
}

}  // namespace zurad::characteriser
