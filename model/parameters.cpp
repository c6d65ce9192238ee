#include "parameters.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace lapel {

namespace {

struct Entry {
    std::string value;
    int line;
};

class Table {
public:
    Table(const std::string& text, const std::string& source) : source_(source) {
        std::istringstream in(text);
        std::string raw;
        int line = 0;
        while (std::getline(in, raw)) {
            ++line;
            const std::size_t hash = raw.find('#');
            std::istringstream words(raw.substr(0, hash));
            std::string key, value, extra;
            if (!(words >> key))
                continue;
            if (!(words >> value) || (words >> extra))
                fail(line, "cannot read '" + trim(raw) + "' as 'key value'");
            if (isNumber(value) && !std::isfinite(std::strtod(value.c_str(), nullptr)))
                fail(line, "key " + key + " has the non-finite value '" + value + "'");
            const auto [found, added] = entries_.emplace(key, Entry{value, line});
            if (!added)
                fail(line, "key " + key + " is given again (first on line " + std::to_string(found->second.line) + ")");
        }
    }

    const Entry& entry(const std::string& key) const {
        auto found = entries_.find(key);
        if (found == entries_.end())
            throw ModelError(source_ + ": missing key " + key);
        return found->second;
    }

    std::string text(const std::string& key) const { return entry(key).value; }

    double number(const std::string& key) const {
        const Entry& found = entry(key);
        if (!isNumber(found.value))
            fail(found.line, "key " + key + " needs a number, got '" + found.value + "'");
        const double value = std::strtod(found.value.c_str(), nullptr);
        if (!std::isfinite(value))
            fail(found.line, "key " + key + " has the non-finite value '" + found.value + "'");
        return value;
    }

    double positive(const std::string& key) const {
        const double value = number(key);
        if (!(value > 0))
            fail(entry(key).line, "key " + key + " must be positive, got '" + entry(key).value + "'");
        return value;
    }

    double nonNegative(const std::string& key) const {
        const double value = number(key);
        if (value < 0)
            fail(entry(key).line, "key " + key + " must not be negative, got '" + entry(key).value + "'");
        return value;
    }

    const std::map<std::string, Entry>& entries() const { return entries_; }

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw ModelError(source_ + " line " + std::to_string(line) + ": " + message);
    }

private:
    static bool isNumber(const std::string& value) {
        char* end = nullptr;
        std::strtod(value.c_str(), &end);
        return !value.empty() && end == value.c_str() + value.size();
    }

    static std::string trim(const std::string& text) {
        const std::size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            return "";
        return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
    }

    std::string source_;
    std::map<std::string, Entry> entries_;
};

}  // namespace

Parameters parseParameters(const std::string& text, const std::string& source, Needed needed) {
    const Table table(text, source);
    Parameters result;
    result.source = source;

    // corner and supply
    result.corner = table.text("corner");
    if (result.corner != "tt" && result.corner != "slow" && result.corner != "fast")
        table.fail(table.entry("corner").line, "corner must be tt, slow or fast, got '" + result.corner + "'");
    result.vdd = table.positive("vdd_v");
    result.temperatureC = table.number("temp_c");
    result.referenceHz = table.positive("reference_hz");

    // oscillator
    result.vcoLow = table.number("vco_vlo_v");
    result.vcoMid = table.number("vco_vmid_v");
    result.vcoHigh = table.number("vco_vhi_v");
    if (!(result.vcoLow < result.vcoMid && result.vcoMid < result.vcoHigh))
        table.fail(table.entry("vco_vmid_v").line, "vco_vlo_v, vco_vmid_v and vco_vhi_v must rise");
    for (int band = 0; band < bandCount; ++band) {
        const std::string prefix = "vco_b" + std::to_string(band) + "_";
        const double mid = table.positive(prefix + "mid_hz");
        bool partial = false;
        for (const char* suffix : {"lo_hz", "hi_hz", "gain_hz_v"})
            partial = partial || table.entries().count(prefix + suffix) != 0;
        if (!partial) {
            const double none = std::numeric_limits<double>::quiet_NaN();
            result.bands[band] = {none, mid, none, none, false};
            continue;
        }
        result.bands[band] = {table.positive(prefix + "lo_hz"), mid, table.positive(prefix + "hi_hz"),
                              table.number(prefix + "gain_hz_v")};
    }

    // pump and detector
    result.pumpUp = {table.nonNegative("pump_up_lo_a"), table.positive("pump_up_a"), table.nonNegative("pump_up_hi_a")};
    result.pumpDown = {table.nonNegative("pump_down_lo_a"), table.positive("pump_down_a"),
                       table.nonNegative("pump_down_hi_a")};
    result.pumpBleed = table.number("pump_bleed_a");
    result.pfdReset = table.nonNegative("pfd_reset_s");

    // filter, with c3 the whole load at vctrl
    result.filter = {table.positive("filter_r1_ohm"), table.positive("filter_c1_f"), table.positive("filter_c2_f"),
                     table.positive("filter_r3_ohm"), table.positive("filter_c3_f")};

    // delays
    result.dividerDelay = table.nonNegative("divider_delay_s");
    result.referenceDelay = table.nonNegative("reference_delay_s");

    // noise
    if (needed == Needed::Loop) {
        // any noise key present must still read as a number
        for (const char* key : {"noise_pump_on_a2_hz", "noise_pump_on_10k_a2_hz", "noise_pump_off_a2_hz",
                                "noise_pump_off_10k_a2_hz", "noise_reference_s2_hz", "vco_isf_rms", "vco_isf_dc",
                                "vco_noise_a2_hz", "vco_flicker_corner_hz", "vco_qmax_c"})
            if (table.entries().count(key) != 0)
                table.number(key);
        const double none = std::numeric_limits<double>::quiet_NaN();
        result.noisePumpOn = result.noisePumpOn10k = result.noisePumpOff = result.noisePumpOff10k = none;
        result.noiseReference = result.isfRms = result.isfDc = result.vcoNoise = result.vcoFlickerCorner = none;
        result.vcoChargeMax = none;
        return result;
    }
    result.noisePumpOn = table.nonNegative("noise_pump_on_a2_hz");
    result.noisePumpOn10k = table.nonNegative("noise_pump_on_10k_a2_hz");
    result.noisePumpOff = table.nonNegative("noise_pump_off_a2_hz");
    result.noisePumpOff10k = table.nonNegative("noise_pump_off_10k_a2_hz");
    result.noiseReference = table.nonNegative("noise_reference_s2_hz");
    result.isfRms = table.positive("vco_isf_rms");
    result.isfDc = table.number("vco_isf_dc");
    result.vcoNoise = table.nonNegative("vco_noise_a2_hz");
    result.vcoFlickerCorner = table.nonNegative("vco_flicker_corner_hz");
    result.vcoChargeMax = table.positive("vco_qmax_c");

    // power, one key a block
    for (const auto& [key, entry] : table.entries()) {
        const std::string prefix = "power_";
        const std::string suffix = "_w";
        if (key.size() <= prefix.size() + suffix.size() || key.compare(0, prefix.size(), prefix) != 0 ||
            key.compare(key.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        result.power.push_back(
            {key.substr(prefix.size(), key.size() - prefix.size() - suffix.size()), table.nonNegative(key)});
    }
    return result;
}

Parameters readParameters(const std::string& path, Needed needed) {
    std::ifstream in(path);
    if (!in)
        throw ModelError("cannot read the parameter file " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return parseParameters(text.str(), path, needed);
}

double pumpCurrent(const Parameters& parameters, const PumpPoints& points, double vcp) {
    const double low = parameters.vcoLow;
    const double mid = parameters.vcoMid;
    const double high = parameters.vcoHigh;
    double current;
    if (vcp < mid)
        current = points.mid + (points.mid - points.low) / (mid - low) * (vcp - mid);
    else
        current = points.mid + (points.high - points.mid) / (high - mid) * (vcp - mid);
    return current > 0 ? current : 0;
}

}  // namespace lapel
