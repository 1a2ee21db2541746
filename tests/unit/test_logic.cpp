// =============================================================================
// test_logic.cpp : D2RA points, synthesis rule, checker, switch level
// =============================================================================
#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder as a string literal"
#endif

#include "check.hpp"

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "logic/d2ra.hpp"
#include "spice/netlist.hpp"

using zurad::logic::all_points;
using zurad::logic::check;
using zurad::logic::classify;
using zurad::logic::Finding;
using zurad::logic::Function;
using zurad::logic::Half;
using zurad::logic::Outputs;
using zurad::logic::PointClass;
using zurad::logic::read_expression;
using zurad::logic::synthesise;
using zurad::logic::Table;
using zurad::spice::Subcircuit;

namespace {

const std::vector<std::string> kPairs{"A", "B", "C", "D"};
const std::vector<std::string> kMuxInputs{"A", "B", "C", "D", "S", "T"};
const std::vector<std::string> kThreePairs{"A", "B", "C", "D", "E", "F"};

const Function and2 = [](const std::vector<bool>& x) { return x[0] && x[1]; };
const Function xor2 = [](const std::vector<bool>& x) { return x[0] != x[1]; };
const Function nor2 = [](const std::vector<bool>& x) { return !(x[0] || x[1]); };

const std::string kTitle =
    "Design of CMOS logic gates tolerant of single-event effects for extreme radiation environments";

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------
Subcircuit library_cell(const std::string& name) {
    return zurad::spice::read_subcircuit(ZURAD_SOURCE_DIR "/cells/" + name + ".spice", name);
}

Subcircuit schematic(const std::string& cell, const std::string& ports, const std::string& devices) {
    return zurad::spice::parse_subcircuit(".subckt " + cell + " " + ports + "\n" + devices + ".ends " + cell + "\n",
                                          cell, "cells/" + cell + ".spice");
}

Table networks(const std::vector<std::string>& inputs, const std::string& y_pull_down,
               const std::string& z_pull_down) {
    return zurad::logic::network_table(inputs, read_expression(y_pull_down, inputs),
                                       read_expression(z_pull_down, inputs));
}

std::string cover(const Table& table, Half half) {
    return zurad::logic::sum_of_products(table.inputs, zurad::logic::minimal_true_points(table, half));
}

std::string pair(const Outputs& outputs) {
    return std::string(1, outputs.y) + outputs.z;
}

std::string joined(const std::vector<std::string>& items) {
    std::string text;
    for (const auto& item : items) text += (text.empty() ? "" : " ") + item;
    return text;
}

// empty when the checker is satisfied
std::string described(const std::vector<Finding>& findings) {
    std::string text;
    for (const auto& finding : findings) text += (text.empty() ? "" : "; ") + finding.point + ": " + finding.problem;
    return text;
}

bool has(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// -----------------------------------------------------------------------------
// Printed row of Table 3.1
// -----------------------------------------------------------------------------
struct PrintedRow {
    std::string point;
    Outputs outputs;
};

PrintedRow read_printed_row(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw zurad::test::Failure("cannot read " + path);

    std::string comment;
    std::string header;
    std::string row;
    std::getline(file, comment);
    std::getline(file, header);
    std::getline(file, row);
    if (comment.rfind("# " + kTitle, 0) != 0 || !has(comment, "Table 3.1")) {
        throw zurad::test::Failure(path + ": first line must name the thesis and Table 3.1");
    }
    if (header != "A,B,C,D,Z,Y") throw zurad::test::Failure(path + ": header is '" + header + "'");

    std::vector<std::string> fields;
    std::istringstream cells(row);
    for (std::string field; std::getline(cells, field, ',');) fields.push_back(field);
    if (fields.size() != 6) throw zurad::test::Failure(path + ": row '" + row + "' does not have 6 fields");
    for (const auto& field : fields) {
        if (field != "0" && field != "1") throw zurad::test::Failure(path + ": field '" + field + "' is not 0 or 1");
    }

    std::string rest;
    while (std::getline(file, rest)) {
        if (!rest.empty()) throw zurad::test::Failure(path + ": more than one row");
    }
    return {fields[0] + fields[1] + fields[2] + fields[3], {fields[5][0], fields[4][0]}};
}

}  // namespace

// -----------------------------------------------------------------------------
// Points
// -----------------------------------------------------------------------------
TEST_CASE("classify: examples of thesis Section 3.1.2") {
    CHECK(classify("01011010") == PointClass::correct);
    CHECK(classify("01110001") == PointClass::faulty);
    CHECK(classify("0110010110") == PointClass::correct);
    CHECK(classify("10011010") == PointClass::correct);
    CHECK(classify("00000000") == PointClass::gravity_zero);
    CHECK(classify("11111111") == PointClass::gravity_one);
    CHECK(classify("0000") == PointClass::gravity_zero);
    CHECK(classify("1111") == PointClass::gravity_one);
    CHECK(classify("0011") == PointClass::faulty);
    CHECK(classify("0110") == PointClass::correct);
}

TEST_CASE("classify: garbled points throw") {
    CHECK_THROWS(classify("011"));
    CHECK_THROWS(classify("01a1"));
    CHECK_THROWS(classify(""));
    CHECK_THROWS(classify("0 10"));
}

TEST_CASE("points: counting order, first input most significant") {
    CHECK_EQ(joined(all_points(2)), std::string("00 01 10 11"));
    const auto points = all_points(4);
    CHECK_EQ(points.size(), 16u);
    CHECK_EQ(points[1], std::string("0001"));
    CHECK_EQ(points[8], std::string("1000"));
}

// -----------------------------------------------------------------------------
// AND-NAND, n = 2
// -----------------------------------------------------------------------------
TEST_CASE("and-nand: the rule gives Equations (3.1a) and (3.2a)") {
    const Table rule = synthesise(kPairs, and2);
    CHECK_EQ(rule.rows.size(), 16u);
    CHECK_EQ(cover(rule, Half::y), std::string("A.C + B.C.D + A.B.D"));
    CHECK_EQ(cover(rule, Half::z), std::string("B.D + B.C + A.D"));

    const Table equations = networks(kPairs, "A.C + B.D.(A + C)", "B.(C + D) + A.D");
    CHECK_EQ(equations.rows.size(), 16u);
    CHECK_EQ(joined(zurad::logic::differing_points(rule, equations)), std::string(""));
    CHECK_EQ(described(check(rule, and2)), std::string(""));
    CHECK_EQ(described(check(equations, and2)), std::string(""));
}

TEST_CASE("and-nand: library schematic equals the rule at all 16 points") {
    const Table schematic_table = zurad::logic::switch_table(library_cell("zr_d2ra_andnand2_1"), kPairs);
    CHECK_EQ(schematic_table.rows.size(), 16u);
    CHECK_EQ(joined(zurad::logic::differing_points(schematic_table, synthesise(kPairs, and2))), std::string(""));
    CHECK_EQ(described(check(schematic_table, and2)), std::string(""));
}

// -----------------------------------------------------------------------------
// Other functions, n = 2
// -----------------------------------------------------------------------------
TEST_CASE("xor-xnor: networks of architecture Section 2.3") {
    const Table table = networks(kPairs, "A.D + B.C", "A.C + B.D");
    CHECK_EQ(described(check(table, xor2)), std::string(""));
    CHECK_EQ(joined(zurad::logic::differing_points(table, synthesise(kPairs, xor2))), std::string(""));
}

TEST_CASE("xor-xnor: library schematic equals the networks at all 16 points") {
    const Table schematic_table = zurad::logic::switch_table(library_cell("zr_d2ra_xorxnor2_1"), kPairs);
    CHECK_EQ(schematic_table.rows.size(), 16u);
    CHECK_EQ(joined(zurad::logic::differing_points(schematic_table, networks(kPairs, "A.D + B.C", "A.C + B.D"))),
             std::string(""));
    CHECK_EQ(described(check(schematic_table, xor2)), std::string(""));
    CHECK_EQ(pair(schematic_table.rows.at("0000")), std::string("11"));
    CHECK_EQ(pair(schematic_table.rows.at("1111")), std::string("00"));
}

TEST_CASE("and-nand: second network pair of architecture Section 2.2") {
    const Table table = networks(kPairs, "A.(B + C) + C.D", "(A + C).(B + D) + B.D");
    CHECK_EQ(described(check(table, and2)), std::string(""));
    CHECK_EQ(pair(table.rows.at("0011")), std::string("00"));
    CHECK_EQ(pair(table.rows.at("1100")), std::string("00"));
}

TEST_CASE("or-nor: and-nand cell driven with (B, A, D, C)") {
    const Table exchanged = zurad::logic::switch_table(library_cell("zr_d2ra_andnand2_1"), {"B", "A", "D", "C"});
    CHECK_EQ(described(check(exchanged, nor2)), std::string(""));

    const Table renamed = networks(kPairs, "B.D + A.C.(B + D)", "A.(C + D) + B.C");
    CHECK_EQ(described(check(renamed, nor2)), std::string(""));
    CHECK_EQ(joined(zurad::logic::differing_points(exchanged, renamed)), std::string(""));
}

// -----------------------------------------------------------------------------
// n = 3
// -----------------------------------------------------------------------------
TEST_CASE("mux2: synthesised and checked over 64 points") {
    const Function mux = [](const std::vector<bool>& x) { return x[2] ? x[1] : x[0]; };
    const Table table = synthesise(kMuxInputs, mux);
    CHECK_EQ(table.rows.size(), 64u);
    CHECK_EQ(described(check(table, mux)), std::string(""));
    CHECK(!zurad::logic::minimal_true_points(table, Half::y).empty());
    CHECK(!zurad::logic::minimal_true_points(table, Half::z).empty());
}

// The 18 faulty points with one pair at 00 and another at 11 lie above and
// below no correct point. The rule gives them 11; the cell fills the nine
// above C.D.T, S.T or A.B.S with 00 in both halves, for 20 literals a half
// instead of 24.
TEST_CASE("mux2: the cell's networks fill only points comparable with no correct point") {
    const Function mux = [](const std::vector<bool>& x) { return x[2] ? x[1] : x[0]; };
    const Table cell = networks(kMuxInputs, "T.(A.C + A.D + C.D + S) + S.(A.C + B.C + A.B)",
                                "T.(B.C + B.D + C.D + S) + S.(A.D + B.D + A.B)");
    CHECK_EQ(described(check(cell, mux)), std::string(""));

    const auto filled = zurad::logic::differing_points(cell, synthesise(kMuxInputs, mux));
    CHECK_EQ(filled.size(), std::size_t{9});
    for (const auto& point : filled) {
        bool low = false;
        bool high = false;
        for (std::size_t i = 0; i < point.size(); i += 2) {
            low = low || point.substr(i, 2) == "00";
            high = high || point.substr(i, 2) == "11";
        }
        CHECK(low && high);
        CHECK_EQ(pair(cell.rows.at(point)), std::string("00"));
    }
    CHECK_EQ(cover(cell, Half::y), std::string("S.T + C.D.T + B.C.S + A.D.T + A.C.T + A.C.S + A.B.S"));
    CHECK_EQ(cover(synthesise(kMuxInputs, mux), Half::y),
             std::string("B.C.S + A.D.T + A.C.T + A.C.S + B.D.S.T + B.C.D.T + A.B.D.S"));
}

TEST_CASE("mux2: library schematic equals its networks at all 64 points") {
    const Function mux = [](const std::vector<bool>& x) { return x[2] ? x[1] : x[0]; };
    const Table schematic_table = zurad::logic::switch_table(library_cell("zr_d2ra_mux2_1"), kMuxInputs);
    CHECK_EQ(schematic_table.rows.size(), 64u);
    const Table cell = networks(kMuxInputs, "T.(A.C + A.D + C.D + S) + S.(A.C + B.C + A.B)",
                                "T.(B.C + B.D + C.D + S) + S.(A.D + B.D + A.B)");
    CHECK_EQ(joined(zurad::logic::differing_points(schematic_table, cell)), std::string(""));
    CHECK_EQ(described(check(schematic_table, mux)), std::string(""));
    CHECK_EQ(pair(schematic_table.rows.at("000000")), std::string("11"));
    CHECK_EQ(pair(schematic_table.rows.at("111111")), std::string("00"));
}

TEST_CASE("and-nand3: thesis Section 3.3.2 synthesised and checked over 64 points") {
    const Function and3 = [](const std::vector<bool>& x) { return x[0] && x[1] && x[2]; };
    const Table table = synthesise(kThreePairs, and3);
    CHECK_EQ(table.rows.size(), 64u);
    CHECK_EQ(described(check(table, and3)), std::string(""));
    CHECK_EQ(pair(table.rows.at("101010")), std::string("01"));
    CHECK_EQ(pair(table.rows.at("011010")), std::string("10"));
}

// -----------------------------------------------------------------------------
// Checker
// -----------------------------------------------------------------------------
// one changed row, and the one finding that names it
TEST_CASE("checker: one bad row gives one finding") {
    struct Bad {
        const char* point;
        Outputs outputs;
        const char* problem;
    };
    const Bad cases[] = {
        {"0111", {'0', '1'}, "complementary pair at a faulty point"},
        {"1010", {'1', '0'}, "wrong"},
        {"0101", {'0', '0'}, "not complementary"},
        {"0110", {'x', '1'}, "off rail"},
    };
    for (const auto& bad : cases) {
        Table table = synthesise(kPairs, and2);
        table.rows[bad.point] = bad.outputs;
        const auto findings = check(table, and2);
        CHECK_EQ(findings.size(), 1u);
        CHECK_EQ(findings[0].point, std::string(bad.point));
        CHECK(has(findings[0].problem, bad.problem));
    }
}

TEST_CASE("checker: missing and stray points") {
    Table table = synthesise(kPairs, and2);
    table.rows.erase("1001");
    auto findings = check(table, and2);
    CHECK_EQ(findings.size(), 1u);
    CHECK_EQ(findings[0].point, std::string("1001"));
    CHECK(has(findings[0].problem, "missing"));

    table = synthesise(kPairs, and2);
    table.rows["10010"] = {'1', '1'};
    findings = check(table, and2);
    CHECK_EQ(findings.size(), 1u);
    CHECK_EQ(findings[0].point, std::string("10010"));
}

TEST_CASE("checker: gravity point 0000 giving 00") {
    Table table = synthesise(kPairs, and2);
    table.rows["0000"] = {'0', '0'};
    const auto findings = check(table, and2);
    CHECK_EQ(findings.size(), 1u);
    CHECK_EQ(findings[0].point, std::string("0000"));
    CHECK(has(findings[0].problem, "gravity"));
}

// -----------------------------------------------------------------------------
// Table 3.1 as printed
// -----------------------------------------------------------------------------
TEST_CASE("table 3.1: printed row 1000 is accepted but disagrees with the equations") {
    const PrintedRow printed = read_printed_row(ZURAD_SOURCE_DIR "/tests/fixtures/thesis_table_3_1_row_1000.csv");
    CHECK_EQ(printed.point, std::string("1000"));
    CHECK_EQ(pair(printed.outputs), std::string("00"));

    Table table = synthesise(kPairs, and2);
    const Table equations = networks(kPairs, "A.C + B.D.(A + C)", "B.(C + D) + A.D");
    const Table schematic_table = zurad::logic::switch_table(library_cell("zr_d2ra_andnand2_1"), kPairs);
    CHECK_EQ(pair(table.rows.at("1000")), std::string("11"));
    CHECK_EQ(pair(equations.rows.at("1000")), std::string("11"));
    CHECK_EQ(pair(schematic_table.rows.at("1000")), std::string("11"));

    table.rows["1000"] = printed.outputs;
    CHECK_EQ(described(check(table, and2)), std::string(""));
}

TEST_CASE("table 3.1: reader refuses a missing or garbled fixture") {
    CHECK_THROWS(read_printed_row(ZURAD_SOURCE_DIR "/tests/fixtures/no_such_table.csv"));

    const auto path = std::filesystem::temp_directory_path() / "zurad_table_3_1_garbled.csv";
    {
        std::ofstream file(path);
        file << "# " << kTitle << ", Table 3.1\nA,B,C,D,Z,Y\n1,0,0,0,0,-\n";
    }
    CHECK_THROWS(read_printed_row(path.string()));
    std::filesystem::remove(path);
}

// -----------------------------------------------------------------------------
// Switch level
// -----------------------------------------------------------------------------
TEST_CASE("maj3: schematic gives the majority at all 8 points") {
    const Subcircuit cell = library_cell("zr_maj3_1");
    for (const auto& point : all_points(3)) {
        const bool a = point[0] == '1';
        const bool b = point[1] == '1';
        const bool c = point[2] == '1';
        const bool majority = (a && b) || (a && c) || (b && c);
        const auto nets = zurad::logic::evaluate(cell, {{"A", a}, {"B", b}, {"C", c}});
        CHECK_EQ(nets.at("X"), majority ? '1' : '0');
        CHECK_EQ(nets.at("mb"), majority ? '0' : '1');
    }
}

TEST_CASE("switch level: unknown gates, fights and a cell that never settles") {
    // n is pulled down by A and up through a PMOS gated by a buffered copy of n
    const Subcircuit fight = schematic("zr_test_fight", "A G X W VDD VSS",
                                       "XMN1 n  A  VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                       "XMP1 n  m  VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                                       "XMN2 nb n  VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                       "XMP2 nb n  VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                                       "XMN3 m  nb VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                       "XMP3 m  nb VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                                       "XMN4 X  G  VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                       "XMP4 X  A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                                       "XMN5 W  A  VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                       "XMP5 W  A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n");
    const auto floating = zurad::logic::evaluate(fight, {{"A", false}});
    CHECK_EQ(floating.at("n"), 'x');
    CHECK_EQ(floating.at("X"), '1');

    const auto contention = zurad::logic::evaluate(fight, {{"A", false}, {"G", true}});
    CHECK_EQ(contention.at("X"), 'x');
    CHECK_EQ(contention.at("W"), '1');

    CHECK_THROWS(zurad::logic::evaluate(fight, {{"A", true}}));
}

// -----------------------------------------------------------------------------
// Limits
// -----------------------------------------------------------------------------
TEST_CASE("limits: 16 inputs pass, 17 or 18 fail") {
    CHECK_EQ(all_points(16).size(), 65536u);
    CHECK_THROWS(all_points(17));
    CHECK_THROWS(all_points(0));

    std::vector<std::string> inputs;
    for (char name = 'A'; name < 'A' + 16; ++name) inputs.push_back(std::string(1, name));
    const Function and8 = [](const std::vector<bool>& x) {
        for (const bool literal : x) {
            if (!literal) return false;
        }
        return true;
    };
    const Table table = synthesise(inputs, and8);
    CHECK_EQ(table.rows.size(), 65536u);
    CHECK_EQ(described(check(table, and8)), std::string(""));
    CHECK(classify("0110011001100110") == PointClass::correct);

    inputs.push_back("Q");
    inputs.push_back("R");
    CHECK_THROWS(synthesise(inputs, and8));
}

TEST_CASE("limits: 32 levels of parentheses pass, 33 fail") {
    const auto nested = [](int depth) {
        return std::string(static_cast<std::size_t>(depth), '(') + "A.C" +
               std::string(static_cast<std::size_t>(depth), ')');
    };
    CHECK(read_expression(nested(32), kPairs)("1010"));
    CHECK_THROWS(read_expression(nested(33), kPairs));
}

// -----------------------------------------------------------------------------
// Garbled input
// -----------------------------------------------------------------------------
TEST_CASE("garbled expressions are refused") {
    for (const char* text : {"", "A.", "A + + C", "(A.C", "A.C)", "A.E", "AC", "A C", "A.(C + )", "A*C", "+A"}) {
        CHECK_THROWS(read_expression(text, kPairs));
    }
    const auto pull_down = read_expression("A.C", kPairs);
    CHECK_THROWS(pull_down("101"));
    CHECK_THROWS(pull_down("10a0"));
    CHECK_THROWS(read_expression("A", {"A", "A"}));
}

TEST_CASE("garbled tables and input lists are refused") {
    CHECK_THROWS(synthesise({"A", "B", "C"}, and2));
    CHECK_THROWS(synthesise({"A", "B", "A", "D"}, and2));
    CHECK_THROWS(synthesise({"A", "B", "C", "D+"}, and2));
    CHECK_THROWS(synthesise(kPairs, Function()));
    CHECK_THROWS(check(Table{{"A", "B", "C"}, {}}, and2));
    CHECK_THROWS(zurad::logic::sum_of_products(kPairs, {"10"}));

    Table table = synthesise(kPairs, and2);
    table.rows["1111"] = {'1', '0'};
    CHECK_THROWS(zurad::logic::minimal_true_points(table, Half::y));
    table.rows["1111"] = {'x', '0'};
    CHECK_THROWS(zurad::logic::minimal_true_points(table, Half::y));
    table.rows.erase("1111");
    CHECK_THROWS(zurad::logic::minimal_true_points(table, Half::z));
}

TEST_CASE("garbled schematics are refused") {
    const Subcircuit and_nand = library_cell("zr_d2ra_andnand2_1");
    CHECK_THROWS(zurad::logic::evaluate(and_nand, {{"E", true}}));
    CHECK_THROWS(zurad::logic::evaluate(and_nand, {{"VDD", false}}));
    CHECK_THROWS(zurad::logic::switch_table(and_nand, {"A", "B", "C", "E"}));
    CHECK_THROWS(zurad::logic::switch_table(library_cell("zr_maj3_1"), {"A", "B", "C", "X"}));
    CHECK_THROWS(zurad::logic::switch_table(library_cell("zr_no_such_cell"), kPairs));

    const Subcircuit unpowered =
        schematic("zr_test_inv", "A Y VSS", "XMN1 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n");
    CHECK_THROWS(zurad::logic::evaluate(unpowered, {{"A", true}}));
}
