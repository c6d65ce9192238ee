#include "harness.h"
#include "stress.h"

#include <sstream>

using namespace harness;
using lapel::CellLibrary;
using lapel::ProbedDevice;
using lapel::StressResult;
using lapel::Waveform;

namespace {

const std::string pairInstance = "xdut in out vdd_dut 0 pair";

CellLibrary library(const std::string& text) {
    CellLibrary cells;
    std::istringstream in(text);
    lapel::parseCells(in, "text", cells);
    return cells;
}

CellLibrary pairCells() {
    CellLibrary cells;
    lapel::readCells(caseFile("stress_cells.sp"), cells);
    return cells;
}

std::vector<ProbedDevice> probe(const CellLibrary& cells, const std::vector<std::string>& instances) {
    std::vector<lapel::Instance> parsed;
    for (const std::string& text : instances)
        parsed.push_back(lapel::parseInstance(text));
    return lapel::probeDevices(cells, parsed);
}

Waveform table(const std::vector<std::string>& names, const std::vector<std::vector<double>>& rows) {
    Waveform wave;
    wave.names = names;
    wave.columns.resize(names.size());
    for (const std::vector<double>& row : rows)
        for (std::size_t column = 0; column < names.size(); ++column)
            wave.columns[column].push_back(row.at(column));
    return wave;
}

// xn sees 1.75 V from d (out) to b (ground) at 1 ns; the next largest pair is xn's and xp's d to g at 1.55 V
Waveform pairWave() {
    return table({"time", "v(in)", "v(out)", "v(xdut.tail)", "v(xdut.bias)", "v(vdd_dut)"},
                 {{0, 0.6, 0.6, 0.3, 0.5, 1.2},
                  {1e-9, 0.2, 1.75, 0.35, 0.5, 1.2},
                  {2e-9, 0.9, 0.1, 0.2, 0.5, 1.2},
                  {3e-9, 0.6, 0.6, 0.3, 0.5, 1.2}});
}

void expectStress(const StressResult& result, double volts, const std::string& device, const std::string& first,
                  const std::string& second, double time, const std::string& what) {
    expectNear(result.volts, volts, 1e-12, what + ": stress_v");
    expect(result.device == device, what + ": device is " + result.device + ", expected " + device);
    const std::string pair = lapel::terminalName(result.first) + "-" + lapel::terminalName(result.second);
    expect(pair == first + "-" + second, what + ": pair is " + pair + ", expected " + first + "-" + second);
    expectNear(result.time, time, 0, what + ": time");
}

// two devices of one cell in the given order, each between a net and ground
CellLibrary twoDevices(bool aFirst) {
    const std::string a = "xa na ga 0 0 sg13_lv_nmos w=1u l=0.13u\n";
    const std::string b = "xb nb gb 0 0 sg13_lv_nmos w=1u l=0.13u\n";
    return library(".subckt two na ga nb gb\n" + (aFirst ? a + b : b + a) + ".ends\n");
}

}  // namespace

MEASURE_TEST(stress_reads_cells_one_level_deep) {
    const CellLibrary cells = pairCells();
    const lapel::Cell& pair = cells.at("pair");
    expect(pair.ports == std::vector<std::string>{"in", "out", "vdd", "vss"}, "ports of pair");
    expect(pair.devices.size() == 3, std::to_string(pair.devices.size()) + " devices in pair, expected 3");
    expect(pair.devices[0].name == "xn" && pair.devices[0].model == "sg13_lv_nmos", "first device xn");
    expect(pair.devices[1].nets == std::array<std::string, 4>{"out", "in", "vdd", "vdd"},
           "xp's nets across its continuation line");
    expect(pair.devices[2].nets == std::array<std::string, 4>{"tail", "bias", "vss", "vss"},
           "xtail's nets before its spaced parameters");
    expect(cells.at("passive").devices.empty(), "passive holds no device");
    expect(!cells.at("wrapper").faults.empty(), "wrapper's x-line of pair is a fault");
}

MEASURE_TEST(stress_maps_terminals_to_columns) {
    const std::vector<ProbedDevice> devices = probe(pairCells(), {pairInstance});
    expect(devices.size() == 3, "three devices");
    expect(devices[0].name == "xdut.xn", "name " + devices[0].name);
    expect(devices[0].columns == std::array<std::string, 4>{"v(out)", "v(in)", "v(xdut.tail)", ""}, "xn's columns");
    expect(devices[1].columns == std::array<std::string, 4>{"v(out)", "v(in)", "v(vdd_dut)", "v(vdd_dut)"},
           "xp's columns");
    expect(devices[2].columns == std::array<std::string, 4>{"v(xdut.tail)", "v(xdut.bias)", "", ""},
           "xtail's columns");
    const std::vector<ProbedDevice> upper = probe(pairCells(), {"XDUT In Out VDD_dut 0 PAIR"});
    expect(upper[2].columns == devices[2].columns, "an instance in upper case");
}

MEASURE_TEST(stress_of_known_largest_pair) {
    const std::vector<ProbedDevice> devices = probe(pairCells(), {pairInstance});
    expectStress(lapel::measureStress(pairWave(), devices), 1.75, "xdut.xn", "d", "b", 1e-9, "pair");
}

MEASURE_TEST(stress_picks_the_larger_device_in_both_orders) {
    const std::vector<std::string> names{"time", "v(na)", "v(ga)", "v(nb)", "v(gb)"};
    const Waveform aLarger = table(names, {{0, 0.2, 1.5, 0.2, 0.3}, {1e-9, 0.1, 0.2, 1.3, 0.4}});
    const Waveform bLarger = table(names, {{0, 0.2, 1.3, 0.2, 0.3}, {1e-9, 0.1, 0.2, 1.5, 0.4}});
    for (bool aFirst : {true, false}) {
        const std::vector<ProbedDevice> devices = probe(twoDevices(aFirst), {"xt na ga nb gb two"});
        const std::string order = aFirst ? "xa listed first" : "xb listed first";
        expectStress(lapel::measureStress(aLarger, devices), 1.5, "xt.xa", "g", "s", 0, order + ", xa larger");
        expectStress(lapel::measureStress(bLarger, devices), 1.5, "xt.xb", "d", "s", 1e-9, order + ", xb larger");
    }
}

MEASURE_TEST(stress_fails_on_missing_column) {
    const std::vector<ProbedDevice> devices = probe(pairCells(), {pairInstance});
    const Waveform wave = table({"time", "v(in)", "v(out)", "v(xdut.bias)", "v(vdd_dut)"},
                                {{0, 0.6, 0.6, 0.5, 1.2}, {1e-9, 0.2, 1.75, 0.5, 1.2}});
    expectThrows([&] { lapel::measureStress(wave, devices); },
                 "no column 'v(xdut.tail)' in the file, for terminal s of xdut.xn", "missing v(xdut.tail)");
}

MEASURE_TEST(stress_fails_on_garbled_cells) {
    const auto garbled = [] {
        CellLibrary cells;
        lapel::readCells(caseFile("stress_garbled.sp"), cells);
        probe(cells, {pairInstance});
    };
    expectThrows(garbled, "'xn' is a 'vss', which is not a kit device", "x-line without its model");
    expectThrows([] { library("+ w=1u\n.subckt a x\n.ends\n"); }, "continuation line with no statement",
                 "continuation first");
    expectThrows([] { library(".subckt a x\n.subckt b y\n.ends\n.ends\n"); }, ".subckt inside subcircuit 'a'",
                 "nested subcircuit");
    expectThrows([] { library(".subckt a x\nxm x x 0 0 sg13_lv_nmos\n"); }, "has no .ends", "missing .ends");
    expectThrows([] { library(".ends\n"); }, ".ends with no .subckt", ".ends alone");
    expectThrows([] { library(".subckt a x\n.ends b\n"); }, ".ends b closes subcircuit 'a'", "wrong .ends");
    expectThrows([] { library(".subckt\n.ends\n"); }, ".subckt has no name", "unnamed subcircuit");
    expectThrows([] { library(".subckt a x\n.ends\n.subckt a y\n.ends\n"); }, "defined twice", "two definitions");
}

MEASURE_TEST(stress_fails_on_bad_instances) {
    const CellLibrary cells = pairCells();
    expectThrows([&] { probe(cells, {"xdut in out vdd_dut 0 pear"}); }, "subcircuit 'pear', which no cell file",
                 "unknown subcircuit");
    expectThrows([&] { probe(cells, {"xdut in out 0 pair"}); }, "has 3 nets, and subcircuit 'pair' has 4 ports",
                 "too few nets");
    expectThrows([&] { probe(cells, {pairInstance, pairInstance}); }, "is given twice", "repeated instance");
    expectThrows([&] { probe(cells, {"xw a b vdd 0 wrapper"}); }, "'x1' is a 'pair', which is not a kit device",
                 "subcircuit inside the instantiated cell");
    expectThrows([&] { probe(cells, {"xr a b passive"}); }, "hold no sg13_lv_nmos or sg13_lv_pmos",
                 "no device at all");
    expectThrows([] { probe(library(".subckt a x y\nxm x y 0 sg13_lv_pmos w=1u\n.ends\n"), {"xa p q a"}); },
                 "'xm' has 3 terminals, and sg13_lv_pmos has 4", "three terminals");
    expectThrows([] { lapel::parseInstance("vdd a b"); }, "must read 'xNAME NET... CELL'", "not an x-line");
    expectThrows([] { lapel::parseInstance("xa p q a w=1u"); }, "has a parameter", "instance parameter");
}
