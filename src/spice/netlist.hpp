// =============================================================================
// netlist.hpp : cell schematics read from SPICE subcircuits
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace zurad::spice {

enum class Channel { n, p };

struct Device {
    std::string name;   // as written, e.g. XMYN1
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;  // sg13_lv_nmos or sg13_lv_pmos
    Channel channel = Channel::n;
    geom::Coord width_nm = 0;   // total width, all fingers
    geom::Coord length_nm = 0;
    int fingers = 1;            // ng
};

struct Subcircuit {
    std::string name;
    std::string source;  // file it was read from, for messages
    std::vector<std::string> ports;
    std::vector<Device> devices;

    // nullptr when no device has that name
    const Device* find(const std::string& device_name) const;
    bool is_port(const std::string& net) const;
};

// Reads one .subckt from SPICE text. Throws std::invalid_argument, naming the
// source and line, on anything it cannot read.
Subcircuit parse_subcircuit(const std::string& text, const std::string& cell, const std::string& source);

// Reads cells/CELL.spice or any other file. Throws std::runtime_error when the
// file is missing and std::invalid_argument when it is garbled.
Subcircuit read_subcircuit(const std::string& path, const std::string& cell);

// Ports of the .subckt of `cell` in any netlist file, extracted ones
// included. Throws std::runtime_error when the file is missing and
// std::invalid_argument when it holds no such subcircuit.
std::vector<std::string> subcircuit_ports(const std::filesystem::path& netlist, const std::string& cell);

// SPICE names are case-blind, and ngspice prints them in lower case
std::string lower(std::string text);

// Whole text of a file; throws std::runtime_error on one it cannot read
std::string read_text(const std::filesystem::path& path);

}  // namespace zurad::spice
