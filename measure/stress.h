#pragma once

#include "waveform.h"

#include <array>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace lapel {

// an sg13_lv device of a subcircuit, its nets in the order d g s b
struct CellDevice {
    std::string name;
    std::string model;
    std::array<std::string, 4> nets;
};

struct Cell {
    std::string name;
    std::vector<std::string> ports;
    std::vector<CellDevice> devices;
    // lines that this tool can't read, reported only when the cell is instantiated
    std::vector<std::string> faults;
};

using CellLibrary = std::map<std::string, Cell>;

// Adds the subcircuits of a netlist to the library, names and nets in lower case. Kit devices other
// than sg13_lv_nmos and sg13_lv_pmos are skipped. Any other x-line, or an sg13_lv device without
// four terminals, is a fault of its cell, since a cell is read one level deep.
void parseCells(std::istream& in, const std::string& source, CellLibrary& library);
void readCells(const std::string& path, CellLibrary& library);

struct Instance {
    std::string name;
    std::vector<std::string> nets;
    std::string cell;
};

// an instance line such as "xvco vctrl ... vco"
Instance parseInstance(const std::string& text);

// a device of an instance with the waveform column of each terminal; an empty column is ground
struct ProbedDevice {
    std::string name;
    std::string model;
    std::array<std::string, 4> columns;
};

std::vector<ProbedDevice> probeDevices(const CellLibrary& library, const std::vector<Instance>& instances);

struct StressResult {
    double volts = -1;
    std::string device;
    std::string model;
    int first = 0;
    int second = 0;
    double time = 0;
};

// the largest voltage between two terminals of any device at any sample
StressResult measureStress(const Waveform& wave, const std::vector<ProbedDevice>& devices);

// "d", "g", "s" or "b"
std::string terminalName(int terminal);

}  // namespace lapel
