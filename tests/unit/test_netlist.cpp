// =============================================================================
// test_netlist.cpp : SPICE subcircuit reader
// =============================================================================
#include "check.hpp"

#include "spice/netlist.hpp"

#ifndef ZURAD_SOURCE_DIR
#error "ZURAD_SOURCE_DIR must name the source folder as a string literal"
#endif

using zurad::spice::Channel;
using zurad::spice::Device;
using zurad::spice::Subcircuit;

namespace {

const std::string kSource = "cells/zr_test.spice";

Subcircuit parsed(const std::string& text) {
    return zurad::spice::parse_subcircuit(text, "zr_test", kSource);
}

// Wraps device lines so the first of them is line 2.
std::string deck(const std::string& body) {
    return ".subckt zr_test A Y VDD VSS\n" + body + ".ends zr_test\n";
}

std::string failure(const std::string& text) {
    try {
        parsed(text);
    } catch (const std::invalid_argument& error) {
        return error.what();
    }
    return "no error";
}

std::string nmos(const std::string& parameters) {
    return "XM1 Y A VSS VSS sg13_lv_nmos " + parameters + "\n";
}

}  // namespace

// -----------------------------------------------------------------------------
// Library schematic
// -----------------------------------------------------------------------------
TEST_CASE("and-nand schematic from the library") {
    const Subcircuit cell = zurad::spice::read_subcircuit(
        ZURAD_SOURCE_DIR "/cells/zr_d2ra_andnand2_1.spice", "zr_d2ra_andnand2_1");
    CHECK_EQ(cell.name, std::string("zr_d2ra_andnand2_1"));
    CHECK_EQ(cell.devices.size(), 22u);

    int nmos_count = 0;
    for (const auto& device : cell.devices) {
        if (device.channel == Channel::n) ++nmos_count;
        CHECK_EQ(device.length_nm, 130);
        CHECK_EQ(device.fingers, 1);
    }
    CHECK_EQ(nmos_count, 11);

    const std::vector<std::string> ports{"A", "B", "C", "D", "Y", "Z", "VDD", "VSS"};
    CHECK(cell.ports == ports);
    CHECK(cell.is_port("VDD"));
    CHECK(!cell.is_port("ny_ac"));

    const Device* pull_down = cell.find("XMYN1");
    CHECK(pull_down != nullptr);
    CHECK_EQ(pull_down->drain, std::string("Y"));
    CHECK_EQ(pull_down->gate, std::string("A"));
    CHECK_EQ(pull_down->source, std::string("ny_ac"));
    CHECK_EQ(pull_down->bulk, std::string("VSS"));
    CHECK_EQ(pull_down->model, std::string("sg13_lv_nmos"));
    CHECK_EQ(pull_down->width_nm, 720);

    const Device* pull_up = cell.find("XMYP1");
    CHECK(pull_up != nullptr);
    CHECK(pull_up->channel == Channel::p);
    CHECK_EQ(pull_up->width_nm, 1120);
    CHECK(cell.find("xmyn1") == nullptr);
}

TEST_CASE("missing file") {
    std::string message = "no error";
    try {
        zurad::spice::read_subcircuit("/nonexistent/zr_test.spice", "zr_test");
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    CHECK_EQ(message, std::string("cannot read /nonexistent/zr_test.spice"));
}

// -----------------------------------------------------------------------------
// Syntax accepted
// -----------------------------------------------------------------------------
TEST_CASE("continuation lines and inline comments") {
    const Subcircuit cell = parsed(deck("XM1 Y A\n"
                                       "* between the halves\n"
                                       "+ VSS VSS sg13_lv_nmos $ model\n"
                                       "+ w=0.72u ; width\n"
                                       "+ l=0.13u\n"));
    CHECK_EQ(cell.devices.size(), 1u);
    CHECK_EQ(cell.devices[0].source, std::string("VSS"));
    CHECK_EQ(cell.devices[0].width_nm, 720);
    CHECK_EQ(cell.devices[0].length_nm, 130);
}

TEST_CASE("length suffixes") {
    const Subcircuit cell = parsed(deck("XM1 Y A VSS VSS sg13_lv_nmos w=0.72u l=130n\n"
                                        "XM2 Y A VSS VSS sg13_lv_nmos w=720n l=0.00013m\n"
                                        "XM3 Y A VSS VSS sg13_lv_nmos w=7.2e-7 l=130000p\n"));
    for (const auto& device : cell.devices) {
        CHECK_EQ(device.width_nm, 720);
        CHECK_EQ(device.length_nm, 130);
    }
}

TEST_CASE("keywords in any case, names as written") {
    const Subcircuit cell = parsed(".SUBCKT zr_test A Y VDD VSS\n"
                                   "mP1 Y A VDD VDD SG13_LV_PMOS W=1.12U L=0.13U NG=1 M=1\n"
                                   ".ENDS\n");
    CHECK(cell.find("mP1") != nullptr);
    CHECK_EQ(cell.devices[0].model, std::string("sg13_lv_pmos"));
    CHECK_EQ(cell.devices[0].width_nm, 1120);
}

TEST_CASE("two fingers keep the total width") {
    const Subcircuit cell = parsed(deck(nmos("w=1.44u l=0.13u ng=2")));
    CHECK_EQ(cell.devices[0].fingers, 2);
    CHECK_EQ(cell.devices[0].width_nm, 1440);
}

TEST_CASE("cards outside the cell are skipped") {
    const Subcircuit cell = parsed(".include models.lib\n"
                                   ".param wn=0.72u\n"
                                   ".subckt zr_other A Y\n"
                                   "X1 A Y zr_inv_1\n"
                                   ".ends zr_other\n" +
                                   deck(nmos("w=0.72u l=0.13u")));
    CHECK_EQ(cell.ports.size(), 4u);
    CHECK_EQ(cell.devices.size(), 1u);
}

TEST_CASE("a value at a whole nanometre passes, one just off it fails") {
    const Subcircuit cell = parsed(deck(nmos("w=720.0000005n l=0.13u")));
    CHECK_EQ(cell.devices[0].width_nm, 720);
    CHECK_EQ(failure(deck(nmos("w=720.000002n l=0.13u"))),
             kSource + ":2: w=720.000002n is not a whole nanometre");
}

// -----------------------------------------------------------------------------
// Cell structure errors
// -----------------------------------------------------------------------------
TEST_CASE("missing subcircuit") {
    CHECK_EQ(failure(".subckt zr_other A\n.ends\n"), kSource + ": no .subckt zr_test");
}

TEST_CASE("missing or wrong .ends") {
    CHECK_EQ(failure("* header\n.subckt zr_test A Y\n" + nmos("w=1u l=1u")),
             kSource + ":2: .subckt zr_test has no .ends");
    CHECK_EQ(failure(".subckt zr_test A Y\n.ends zr_other\n"),
             kSource + ":2: .ends zr_other closes .subckt zr_test");
}

TEST_CASE("subcircuit defined twice") {
    CHECK_EQ(failure(deck(nmos("w=1u l=1u")) + deck(nmos("w=1u l=1u"))),
             kSource + ":4: .subckt zr_test appears again, first at line 1");
}

TEST_CASE("ports missing or listed twice") {
    CHECK_EQ(failure(".subckt zr_test\n.ends\n"), kSource + ":1: .subckt zr_test has no ports");
    CHECK_EQ(failure(".subckt zr_test A Y\n+ A\n.ends\n"), kSource + ":2: port A listed twice");
}

TEST_CASE("dot-card inside the cell") {
    CHECK_EQ(failure(deck(".param wn=1u\n")), kSource + ":2: .param inside .subckt zr_test");
}

// -----------------------------------------------------------------------------
// Device errors
// -----------------------------------------------------------------------------
TEST_CASE("other model") {
    CHECK_EQ(failure(deck("XM1 Y A VSS VSS nch w=1u l=1u\n")), kSource + ":2: unknown model nch");
    CHECK_EQ(failure(deck("X1 A Y VDD VSS zr_inv_1\n")), kSource + ":2: unknown model zr_inv_1");
}

TEST_CASE("multiplier other than one") {
    CHECK_EQ(failure(deck(nmos("w=1u l=1u m=2"))),
             kSource + ":2: m=2 is not supported because the layout engine draws one device per "
                       "schematic line");
}

TEST_CASE("missing width or length") {
    CHECK_EQ(failure(deck(nmos("l=0.13u"))), kSource + ":2: XM1 has no w");
    CHECK_EQ(failure(deck(nmos("w=0.72u"))), kSource + ":2: XM1 has no l");
}

TEST_CASE("bad numbers") {
    CHECK_EQ(failure(deck(nmos("w=0.72x l=0.13u"))), kSource + ":2: bad number w=0.72x");
    CHECK_EQ(failure(deck(nmos("w=abc l=0.13u"))), kSource + ":2: bad number w=abc");
    CHECK_EQ(failure(deck("XM1 Y A VSS VSS sg13_lv_nmos w=1u\n+ l=0.13um\n")),
             kSource + ":3: bad number l=0.13um");
    CHECK_EQ(failure(deck(nmos("w=1u l=1u ng=1.5"))), kSource + ":2: ng=1.5 must be a positive integer");
    CHECK_EQ(failure(deck(nmos("w=1u l=1u ng=0"))), kSource + ":2: ng=0 must be a positive integer");
}

TEST_CASE("non-whole, zero and negative lengths") {
    CHECK_EQ(failure(deck(nmos("w=0.7205u l=0.13u"))), kSource + ":2: w=0.7205u is not a whole nanometre");
    CHECK_EQ(failure(deck(nmos("w=0 l=0.13u"))), kSource + ":2: w=0 must be at least 1 nm");
    CHECK_EQ(failure(deck(nmos("w=-0.72u l=0.13u"))), kSource + ":2: w=-0.72u must be at least 1 nm");
}

TEST_CASE("duplicate device") {
    CHECK_EQ(failure(deck(nmos("w=1u l=1u") + nmos("w=2u l=1u"))), kSource + ":3: device XM1 appears twice");
}

TEST_CASE("unknown or repeated parameter") {
    CHECK_EQ(failure(deck(nmos("w=1u l=1u nf=2"))), kSource + ":2: unknown parameter nf");
    CHECK_EQ(failure(deck(nmos("w=1u l=1u W=2u"))), kSource + ":2: w given twice for XM1");
}

TEST_CASE("lines that are not transistors") {
    CHECK_EQ(failure(deck("R1 A Y 1k\n")), kSource + ":2: R1 is not a transistor");
    CHECK_EQ(failure(deck("XM1 Y A VSS sg13_lv_nmos w=1u l=1u\n")),
             kSource + ":2: XM1 has 4 fields before its parameters, expected drain gate source bulk model");
    CHECK_EQ(failure(deck("X1 A B Y VDD VSS zr_nand2_1\n")),
             kSource + ":2: X1 has 6 fields before its parameters, expected drain gate source bulk model");
    CHECK_EQ(failure(deck(nmos("w=1u l=1u extra"))),
             kSource + ":2: expected name=value after the model, found extra");
}
