#include "harness.h"

#include "parameters.h"

#include <cmath>
#include <fstream>
#include <sstream>

using namespace harness;
using lapel::Parameters;

namespace {

std::string typicalText() {
    std::ifstream in(caseFile("typical.params"));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// the typical file with one line replaced (or removed when the replacement is empty)
std::string replaced(const std::string& key, const std::string& line) {
    std::istringstream in(typicalText());
    std::string result;
    std::string raw;
    bool found = false;
    while (std::getline(in, raw)) {
        if (raw.rfind(key + " ", 0) == 0) {
            found = true;
            if (!line.empty())
                result += line + "\n";
            continue;
        }
        result += raw + "\n";
    }
    expect(found, "the typical file has no key " + key);
    return result;
}

int lineOf(const std::string& key) {
    std::istringstream in(typicalText());
    std::string raw;
    int line = 0;
    while (std::getline(in, raw)) {
        ++line;
        if (raw.rfind(key + " ", 0) == 0)
            return line;
    }
    return -1;
}

}  // namespace

MODEL_TEST(parameters_of_the_typical_file) {
    const Parameters parameters = lapel::readParameters(caseFile("typical.params"));
    expect(parameters.corner == "tt", "corner is " + parameters.corner);
    expectNear(parameters.referenceHz, 125e6, 0, "reference_hz");
    expectNear(parameters.bands[7].midHz, 3.26843e9, 1, "vco_b7_mid_hz");
    expectNear(parameters.bands[15].gainHzV, 156.654e6, 1, "vco_b15_gain_hz_v");
    expectNear(parameters.pumpBleed, -12e-6, 1e-18, "pump_bleed_a");
    expectNear(parameters.filter.c3, 2.06e-12, 1e-24, "filter_c3_f");
    expect(parameters.power.size() == 5, std::to_string(parameters.power.size()) + " power keys");
    double total = 0;
    for (const lapel::PowerEntry& entry : parameters.power)
        total += entry.watts;
    expectNear(total, 30e-3, 1e-12, "power sum");
}

MODEL_TEST(parameters_pump_interpolation) {
    const Parameters parameters = lapel::readParameters(caseFile("typical.params"));
    expectNear(lapel::pumpCurrent(parameters, parameters.pumpUp, 0.6), 100e-6, 1e-15, "up at vmid");
    expectNear(lapel::pumpCurrent(parameters, parameters.pumpUp, 0.45), 101.5e-6, 1e-15, "up halfway to vlo");
    expectNear(lapel::pumpCurrent(parameters, parameters.pumpDown, 0.9), 101e-6, 1e-15, "down at vhi");
    expectNear(lapel::pumpCurrent(parameters, parameters.pumpDown, 1.0), 102e-6, 1e-15, "down beyond vhi");
}

MODEL_TEST(parameters_missing_key_is_named) {
    expectThrows([] { lapel::parseParameters(replaced("vco_b9_hi_hz", ""), "cut.params"); },
                 "cut.params: missing key vco_b9_hi_hz", "a file without vco_b9_hi_hz");
    expectThrows([] { lapel::parseParameters(replaced("pfd_reset_s", ""), "cut.params"); }, "missing key pfd_reset_s",
                 "a file without pfd_reset_s");
}

MODEL_TEST(parameters_garbled_lines_are_placed) {
    const std::string line = " line " + std::to_string(lineOf("filter_r1_ohm")) + ": ";
    expectThrows([] { lapel::parseParameters(replaced("filter_r1_ohm", "filter_r1_ohm 11k"), "bad.params"); },
                 line + "key filter_r1_ohm needs a number, got '11k'", "a value with a unit suffix");
    expectThrows([] { lapel::parseParameters(replaced("filter_r1_ohm", "filter_r1_ohm"), "bad.params"); },
                 line + "cannot read 'filter_r1_ohm' as 'key value'", "a key without a value");
    expectThrows([] { lapel::parseParameters(replaced("filter_r1_ohm", "filter_r1_ohm 11e3 ohm"), "bad.params"); },
                 line + "cannot read", "a line of three words");
    expectThrows([] { lapel::parseParameters(replaced("filter_r1_ohm", "filter_r1_ohm nan"), "bad.params"); },
                 line + "key filter_r1_ohm has the non-finite value 'nan'", "a value of nan");
    expectThrows([] { lapel::parseParameters(replaced("filter_r1_ohm", "filter_r1_ohm -inf"), "bad.params"); },
                 "non-finite", "a value of -inf");
    expectThrows([] { lapel::parseParameters(replaced("corner", "corner typical"), "bad.params"); },
                 "corner must be tt, slow or fast", "an unknown corner");
    expectThrows([] { lapel::parseParameters(typicalText() + "pump_up_a 1e-4\n", "bad.params"); },
                 "key pump_up_a is given again (first on line " + std::to_string(lineOf("pump_up_a")) + ")",
                 "a key given twice");
}

MODEL_TEST(parameters_unknown_keys_and_comments_pass) {
    const std::string text = typicalText() + "# note\nvco_tank_note text # trailing\n\n";
    const Parameters parameters = lapel::parseParameters(text, "extra.params");
    expectNear(parameters.vcoMid, 0.6, 0, "vco_vmid_v");
}

MODEL_TEST(parameters_unreadable_file) {
    expectThrows([] { lapel::readParameters(caseFile("no_such.params")); }, "cannot read the parameter file",
                 "a missing file");
}

MODEL_TEST(parameters_for_the_loop_alone) {
    const Parameters loop = lapel::parseParameters(replaced("vco_isf_rms", ""), "case", lapel::Needed::Loop);
    expectNear(loop.filter.c3, 2.06e-12, 1e-24, "filter_c3_f");
    expect(std::isnan(loop.isfRms) && std::isnan(loop.noisePumpOn), "noise read for the loop alone");
    expectThrows([] { lapel::parseParameters(replaced("vco_isf_rms", ""), "case"); }, "vco_isf_rms",
                 "the whole file without vco_isf_rms");
    expectThrows([] { lapel::parseParameters(replaced("filter_r3_ohm", ""), "case", lapel::Needed::Loop); },
                 "filter_r3_ohm", "the loop's keys without filter_r3_ohm");
    expectThrows([] { lapel::parseParameters(replaced("vco_isf_rms", "vco_isf_rms garbled"), "case", lapel::Needed::Loop); },
                 "vco_isf_rms", "a garbled noise line read for the loop alone");
}

MODEL_TEST(parameters_band_at_vmid_alone) {
    std::string text = replaced("vco_b4_lo_hz", "");
    const Parameters full = lapel::readParameters(caseFile("typical.params"));
    for (const char* key : {"vco_b4_hi_hz", "vco_b4_gain_hz_v"}) {
        std::istringstream in(text);
        std::string kept;
        std::string raw;
        while (std::getline(in, raw))
            if (raw.rfind(std::string(key) + " ", 0) != 0)
                kept += raw + "\n";
        text = kept;
    }
    const Parameters parameters = lapel::parseParameters(text, "held.params");
    expect(!parameters.bands[4].fitted, "band 4 read as fitted");
    expect(std::isnan(parameters.bands[4].lowHz) && std::isnan(parameters.bands[4].gainHzV), "band 4 has a low end");
    expectNear(parameters.bands[4].midHz, full.bands[4].midHz, 0, "vco_b4_mid_hz");
    expect(parameters.bands[3].fitted && parameters.bands[5].fitted, "a neighbouring band lost its fit");
    expect(full.bands[4].fitted, "band 4 of the whole file read as not fitted");
}

MODEL_TEST(parameters_band_half_measured_fails) {
    expectThrows([] { lapel::parseParameters(replaced("vco_b4_gain_hz_v", ""), "cut.params"); },
                 "cut.params: missing key vco_b4_gain_hz_v", "a band without its gain");
    expectThrows([] { lapel::parseParameters(replaced("vco_b12_mid_hz", ""), "cut.params"); },
                 "cut.params: missing key vco_b12_mid_hz", "a band without its middle");
}
