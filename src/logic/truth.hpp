// =============================================================================
// truth.hpp : extracted truth tables of D2RA cells
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "logic/d2ra.hpp"
#include "spice/runner.hpp"

namespace zurad::logic {

struct TruthCell {
    std::string name;
    std::vector<std::string> ports;   // netlist order, supplies included
    std::vector<std::string> inputs;  // pairs adjacent, leading pin first
    std::string y_function;           // the model at every point, Liberty syntax
    std::string z_function;
    std::string correct;              // Z at correct points over the leading pins
    std::string reading;              // a pin exchange's name, or empty
};

// A library cell's ports, inputs and functions from the cell registry and
// schematics/NAME.spice. Throws std::invalid_argument for a cell that is no
// D2RA cell.
TruthCell truth_cell(const std::string& name, const std::string& schematics);

// The cell read through a pin exchange, with the inputs in the exchange's pair
// order. Throws std::invalid_argument for an exchange that does not drive
// every input of the cell exactly once.
TruthCell reading_of(const TruthCell& cell, const cells::Reading& reading);

// The cell's name, with the reading's after a slash
std::string label(const TruthCell& cell);

// Z at correct points, for the checker
Function correct_function(const TruthCell& cell);

// The model's (Y, Z) at every point
Table model_table(const TruthCell& cell);

// Every point twice, once after all inputs low (outputs 11) and once after all
// inputs high (outputs 00), so an output that floats keeps the wrong level.
// `header` is included first, then the netlist.
spice::Job truth_job(const TruthCell& cell, const std::string& header, const std::string& netlist, double vdd,
                     const std::string& name);

struct TruthRow {
    std::string point;
    double y_from_low = 0, z_from_low = 0, y_from_high = 0, z_from_high = 0;  // V
    Outputs level;  // 'x' unless both runs end within 10% of one rail
    Outputs model;
};

struct Truth {
    std::vector<TruthRow> rows;
    Table table;
    int points_off_rail = 0;  // an output not within 10% of the model's rail
    std::vector<Finding> findings;
};

// Reads the run of truth_job() and the checker's findings on its levels.
// Throws std::runtime_error on a missing figure.
Truth read_truth(const TruthCell& cell, const spice::Result& result, double vdd);

std::string truth_csv(const Truth& truth, const TruthCell& cell);

}  // namespace zurad::logic
