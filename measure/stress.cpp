#include "stress.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace lapel {

namespace {

const std::set<std::string> measuredModels{"sg13_lv_nmos", "sg13_lv_pmos"};

// every other subcircuit of the kit's ngspice models
const std::set<std::string> otherKitDevices{
    "bondpad",      "cap_cmim",     "cap_rfcmim",    "cparasitic",   "dantenna",     "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv",  "diodevss_4kv", "dpantenna",    "dpwdnw",
    "isolbox",      "nmoscl_2",     "nmoscl_4",      "npn13g2",      "npn13g2_5t",   "npn13g2l",
    "npn13g2l_5t",  "npn13g2v",     "npn13g2v_5t",   "ntap1",        "pnpmpa",       "ptap1",
    "rhigh",        "rparasitic",   "rppd",          "rsil",         "schottky_nbl1", "sg13_hv_nmos",
    "sg13_hv_pmos", "sg13_hv_svaricap"};

struct Line {
    std::string text;
    int number;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char letter) { return static_cast<char>(std::tolower(letter)); });
    return text;
}

std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> result;
    std::istringstream in(text);
    std::string word;
    while (in >> word)
        result.push_back(word);
    return result;
}

std::string joined(const std::vector<std::string>& list) {
    std::string text;
    for (const std::string& word : list)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

bool isGround(const std::string& net) {
    return net == "0" || net == "gnd";
}

// the statements of a netlist, with continuations joined, comments removed and "a = b" closed up to "a=b"
std::vector<Line> statements(std::istream& in, const std::string& source) {
    std::vector<Line> result;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        text = lower(text.substr(0, text.find(';')));
        std::replace(text.begin(), text.end(), '\t', ' ');
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        const std::size_t start = text.find_first_not_of(' ');
        if (start == std::string::npos || text[start] == '*')
            continue;
        if (text[start] == '+') {
            if (result.empty())
                throw MeasureError(source + " line " + std::to_string(number) +
                                   ": continuation line with no statement before it");
            result.back().text += " " + text.substr(start + 1);
            continue;
        }
        result.push_back({text.substr(start), number});
    }
    for (Line& line : result) {
        std::string closed;
        for (const std::string& word : words(line.text)) {
            const bool joins = word.front() == '=' || (!closed.empty() && closed.back() == '=');
            closed += (closed.empty() || joins ? "" : " ") + word;
        }
        line.text = closed;
    }
    return result;
}

// the words before the first name=value or params:, which are an x-line's name, nets and model
std::vector<std::string> positional(const std::vector<std::string>& list) {
    std::vector<std::string> result;
    for (const std::string& word : list) {
        if (word.find('=') != std::string::npos || word == "params:")
            break;
        result.push_back(word);
    }
    return result;
}

}  // namespace

void parseCells(std::istream& in, const std::string& source, CellLibrary& library) {
    Cell* open = nullptr;
    int openedAt = 0;
    for (const Line& line : statements(in, source)) {
        const std::string where = source + " line " + std::to_string(line.number);
        const std::vector<std::string> list = words(line.text);
        const std::string& first = list.front();

        if (first == ".subckt") {
            if (open != nullptr)
                throw MeasureError(where + ": .subckt inside subcircuit '" + open->name + "'");
            const std::vector<std::string> header = positional(list);
            if (header.size() < 2)
                throw MeasureError(where + ": .subckt has no name");
            if (library.count(header[1]) != 0)
                throw MeasureError(where + ": subcircuit '" + header[1] + "' is defined twice");
            Cell& cell = library[header[1]];
            cell.name = header[1];
            cell.ports.assign(header.begin() + 2, header.end());
            open = &cell;
            openedAt = line.number;
            continue;
        }
        if (first == ".ends") {
            if (open == nullptr)
                throw MeasureError(where + ": .ends with no .subckt");
            if (list.size() > 1 && list[1] != open->name)
                throw MeasureError(where + ": .ends " + list[1] + " closes subcircuit '" + open->name + "'");
            open = nullptr;
            continue;
        }
        if (open == nullptr || first.front() != 'x')
            continue;

        // x-lines of the open subcircuit
        const std::vector<std::string> device = positional(list);
        if (device.size() < 3) {
            open->faults.push_back(where + ": '" + line.text + "' names no nets and model");
            continue;
        }
        const std::string& model = device.back();
        if (otherKitDevices.count(model) != 0)
            continue;
        if (measuredModels.count(model) == 0) {
            open->faults.push_back(where + ": '" + device.front() + "' is a '" + model +
                                   "', which is not a kit device, and subcircuits are read one level deep");
            continue;
        }
        if (device.size() != 6) {
            open->faults.push_back(where + ": '" + device.front() + "' has " + std::to_string(device.size() - 2) +
                                   " terminals, and " + model + " has 4 (d g s b)");
            continue;
        }
        for (const CellDevice& other : open->devices)
            if (other.name == device.front())
                open->faults.push_back(where + ": '" + device.front() + "' appears twice in subcircuit '" +
                                       open->name + "'");
        open->devices.push_back({device[0], model, {device[1], device[2], device[3], device[4]}});
    }
    if (open != nullptr)
        throw MeasureError(source + ": subcircuit '" + open->name + "' from line " + std::to_string(openedAt) +
                           " has no .ends");
}

void readCells(const std::string& path, CellLibrary& library) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw MeasureError(path + ": cannot open file");
    parseCells(in, path, library);
}

Instance parseInstance(const std::string& text) {
    const std::vector<std::string> list = words(lower(text));
    if (list.size() < 2 || list.front().front() != 'x')
        throw MeasureError("instance '" + text + "' must read 'xNAME NET... CELL'");
    for (const std::string& word : list)
        if (word.find('=') != std::string::npos)
            throw MeasureError("instance '" + text + "' has a parameter, and none is read");
    return {list.front(), std::vector<std::string>(list.begin() + 1, list.end() - 1), list.back()};
}

std::vector<ProbedDevice> probeDevices(const CellLibrary& library, const std::vector<Instance>& instances) {
    std::vector<ProbedDevice> result;
    std::set<std::string> names;
    for (const Instance& instance : instances) {
        const auto found = library.find(instance.cell);
        if (found == library.end())
            throw MeasureError("instance '" + instance.name + "' is of subcircuit '" + instance.cell +
                               "', which no cell file defines");
        const Cell& cell = found->second;
        if (!cell.faults.empty())
            throw MeasureError(cell.faults.front());
        if (instance.nets.size() != cell.ports.size())
            throw MeasureError("instance '" + instance.name + "' has " + std::to_string(instance.nets.size()) +
                               " nets, and subcircuit '" + cell.name + "' has " +
                               std::to_string(cell.ports.size()) + " ports (" + joined(cell.ports) + ")");
        if (!names.insert(instance.name).second)
            throw MeasureError("instance '" + instance.name + "' is given twice");

        std::map<std::string, std::string> outside;
        for (std::size_t port = 0; port < cell.ports.size(); ++port)
            outside[cell.ports[port]] = instance.nets[port];

        for (const CellDevice& device : cell.devices) {
            ProbedDevice probed{instance.name + "." + device.name, device.model, {}};
            for (std::size_t terminal = 0; terminal < 4; ++terminal) {
                const std::string& net = device.nets[terminal];
                const auto port = outside.find(net);
                const std::string node = port != outside.end() ? port->second
                                         : isGround(net)       ? net
                                                               : instance.name + "." + net;
                probed.columns[terminal] = isGround(node) ? "" : "v(" + node + ")";
            }
            result.push_back(probed);
        }
    }
    if (result.empty())
        throw MeasureError("the instances hold no sg13_lv_nmos or sg13_lv_pmos device");
    return result;
}

StressResult measureStress(const Waveform& wave, const std::vector<ProbedDevice>& devices) {
    if (devices.empty())
        throw MeasureError("no device to measure");
    const std::size_t samples = wave.time().size();
    const std::vector<double> ground(samples, 0.0);
    StressResult result;

    for (const ProbedDevice& device : devices) {
        std::array<const std::vector<double>*, 4> terminal{};
        for (int index = 0; index < 4; ++index) {
            const std::string& column = device.columns[index];
            if (column.empty()) {
                terminal[index] = &ground;
                continue;
            }
            if (std::find(wave.names.begin(), wave.names.end(), column) == wave.names.end())
                throw MeasureError("no column '" + column + "' in the file, for terminal " + terminalName(index) +
                                   " of " + device.name);
            terminal[index] = &wave.column(column);
        }

        for (int first = 0; first < 4; ++first)
            for (int second = first + 1; second < 4; ++second)
                for (std::size_t sample = 0; sample < samples; ++sample) {
                    const double volts = std::fabs((*terminal[first])[sample] - (*terminal[second])[sample]);
                    if (volts > result.volts) {
                        result.volts = volts;
                        result.device = device.name;
                        result.model = device.model;
                        result.first = first;
                        result.second = second;
                        result.time = wave.time()[sample];
                    }
                }
    }
    return result;
}

std::string terminalName(int terminal) {
    static const char* const names[] = {"d", "g", "s", "b"};
    if (terminal < 0 || terminal > 3)
        throw MeasureError("terminal " + std::to_string(terminal) + " does not exist");
    return names[terminal];
}

}  // namespace lapel
