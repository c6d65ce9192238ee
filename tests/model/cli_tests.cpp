#include "harness.h"

#include "loop.h"
#include "spectrum.h"
#include "oscillator.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

using namespace harness;

namespace {

constexpr double pi = 3.14159265358979323846;

void expectFailure(const std::string& arguments, const std::string& fragment) {
    const Run result = run(arguments);
    expect(result.status == 2, "'" + arguments + "' gave " + describe(result) + ", expected exit 2");
    expect(result.out.empty(), "'" + arguments + "' printed '" + (result.out.empty() ? "" : result.out.front()) + "'");
    expect(result.err.size() == 1,
           "'" + arguments + "' wrote " + std::to_string(result.err.size()) + " lines on stderr");
    expect(result.err.front().find(fragment) != std::string::npos,
           "'" + arguments + "' said '" + result.err.front() + "', expected '" + fragment + "'");
}

// "name = number" lines, and "name number" lines when the separator is a space
std::map<std::string, double> values(const Run& result, const std::string& separator) {
    expect(result.status == 0 && result.err.empty(), "run failed: " + describe(result));
    std::map<std::string, double> found;
    for (const std::string& line : result.out) {
        const std::size_t at = line.find(separator);
        if (at == std::string::npos || line.find(' ') < at)
            continue;
        const std::string number = line.substr(at + separator.size());
        char* end = nullptr;
        const double value = std::strtod(number.c_str(), &end);
        if (!number.empty() && *end == '\0')
            found[line.substr(0, at)] = value;
    }
    return found;
}

double number(const std::map<std::string, double>& found, const std::string& name) {
    auto it = found.find(name);
    expect(it != found.end(), "no line for " + name);
    return it->second;
}

std::string text(double value) {
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

std::string typical() {
    return quote(caseFile("typical.params"));
}

}  // namespace

MODEL_TEST(cli_missing_file_fails) {
    expectFailure("figures " + quote(caseFile("no_such.params")), "cannot read the parameter file");
    expectFailure("fit " + quote(caseFile("no_such.params")) + " --band 3 --vctrl 0.6",
                  "cannot read the parameter file");
}

MODEL_TEST(cli_garbled_file_fails_with_key_and_line) {
    expectFailure("figures " + quote(caseFile("garbled.params")),
                  "garbled.params line 48: key vco_b9_mid_hz needs a number, got '3.2O229e9'");
    expectFailure("step " + quote(caseFile("garbled.params")) +
                      " --channel 25.6 --band 9 --vctrl 0.6 --phase-error 1e-9 --stop 1e-6",
                  "line 48: key vco_b9_mid_hz");
}

MODEL_TEST(cli_truncated_file_fails_with_key) {
    expectFailure("figures " + quote(caseFile("truncated.params")), "truncated.params: missing key vco_b5_mid_hz");
}

MODEL_TEST(cli_bad_commands_fail) {
    expectFailure("", "no command given");
    expectFailure("settle " + typical(), "unknown command 'settle'");
    expectFailure("fit " + typical() + " --band 3", "option --vctrl is required");
    expectFailure("fit " + typical() + " --band 16 --vctrl 0.6", "band 16 is outside 0 to 15");
    expectFailure("fit " + typical() + " --band 3 --vctrl 0.6V", "option --vctrl needs a number, got '0.6V'");
    expectFailure("fit " + typical() + " --target 5e9", "band 0 does not reach the target");
}

MODEL_TEST(cli_fit_at_a_voltage) {
    const lapel::BandFit fit = lapel::fitBand(lapel::readParameters(caseFile("typical.params")), 7);
    for (double v : {0.2, 0.45, 0.6, 0.95}) {
        const auto found = values(run("fit " + typical() + " --band 7 --vctrl " + text(v)), " = ");
        expectNear(number(found, "frequency_hz"), fit.frequency(v), 10, "frequency_hz at " + std::to_string(v));
        expectNear(number(found, "gain_hz_v"), fit.gain(v), 10, "gain_hz_v at " + std::to_string(v));
    }
}

MODEL_TEST(cli_fit_at_a_target) {
    const double target = 25.352 * 125e6;
    const auto found = values(run("fit " + typical() + " --target 3.169e9"), " ");
    expectNear(number(found, "band"), 10, 0, "band nearest 3.169 GHz");
    const lapel::BandFit fit = lapel::fitBand(lapel::readParameters(caseFile("typical.params")), 10);
    expectNear(fit.frequency(number(found, "vlock_v")), target, 1, "fit at vlock_v");
    expectNear(number(found, "gain_hz_v"), fit.gain(number(found, "vlock_v")), 10, "gain_hz_v");
    for (const auto& [name, value] : std::map<std::string, double>{{"f0", fit.f0}, {"k1", fit.k1}, {"k2", fit.k2},
                                                                   {"k3", fit.k3}, {"vm", fit.vm}, {"vlo", fit.vlo},
                                                                   {"vhi", fit.vhi}, {"flo", fit.flo}, {"slo", fit.slo},
                                                                   {"fhi", fit.fhi}, {"shi", fit.shi}})
        expectNear(number(found, name), value, 1e-8 * std::abs(value), name);
}

// the product path, with the Verilated logic
MODEL_TEST(cli_step_of_known_sign) {
    const lapel::Parameters parameters = lapel::readParameters(caseFile("typical.params"));
    const double vlock = lapel::fitBand(parameters, 10).voltageAt(25.352 * 125e6);
    for (double step : {1e-9, -1e-9}) {
        const Run result = run("step " + typical() + " --channel 25.352 --band 10 --vctrl " + text(vlock) +
                               " --phase-error " + text(step) + " --stop 3e-6");
        expect(result.status == 0 && result.err.empty(), "step failed: " + describe(result));
        expect(result.out.size() == 376, std::to_string(result.out.size()) + " edges in 3 us");
        std::vector<std::pair<double, double>> points;
        for (const std::string& line : result.out) {
            std::istringstream in(line);
            double time = 0;
            double error = 0;
            expect(bool(in >> time >> error), "line '" + line + "'");
            points.emplace_back(time, error);
        }
        expectNear(points[0].first, 0, 0, "first edge time");
        expectNear(points[10].first, 80e-9, 1e-15, "eleventh edge time");
        // the modulator moves the divider edge by a fraction of a cycle against the ideal clock
        expectNear(points[0].second, -step, 0.4e-9, "error at the first edge");
        expect(points[0].second * step < 0, "an advanced reference leaves the oscillator behind");
        expectNear(points.back().second, 0, 0.1e-9, "error after 3 us");
    }
}

// the figures on the test file, and the modulator's share against the linear MASH 1-1-1 formula:
// phase at the divider (1/12) (2 sin(pi f / fref))^4 / fref cycles^2/Hz two-sided, through |H/N|^2
MODEL_TEST(cli_figures_of_the_test_file) {
    const Run result = run("figures " + typical());
    const auto found = values(result, " = ");
    for (const char* name : {"bandwidth_mhz", "phase_margin_deg", "lock_time_us", "jitter_ps", "frac_spur_dbc"})
        number(found, name);
    expectNear(number(found, "power_mw"), 30, 1e-9, "power_mw");
    expect(number(found, "lock_time_us") < 40, "no lock");
    expect(number(found, "phase_margin_deg") > 40 && number(found, "phase_margin_deg") < 70, "phase margin");

    double modulator = -1;
    double worstChannel = 0;
    int worstBand = -1;
    for (const std::string& line : result.out) {
        std::sscanf(line.c_str(), "jitter share modulator: %lf", &modulator);
        std::sscanf(line.c_str(), "jitter_ps estimate: 10 kHz to 50 MHz at channel %lf, band %d", &worstChannel,
                    &worstBand);
    }
    expect(modulator > 0 && worstBand >= 0, "no modulator share or worst channel printed");

    const lapel::Parameters parameters = lapel::readParameters(caseFile("typical.params"));
    const lapel::BandFit fit = lapel::fitBand(parameters, worstBand);
    const double vlock = fit.voltageAt(worstChannel * 125e6);
    const lapel::LinearLoop loop = lapel::linearLoop(parameters, worstChannel, fit.gain(vlock), vlock);
    const double cycle = 1 / (worstChannel * 125e6);
    const double squared = lapel::integrateLog(
        [&](double hz) {
            const double shaped = std::pow(2 * std::sin(pi * hz / 125e6), 4);
            return 2 * shaped / 12 / 125e6 * std::norm(loop.closedLoop(hz)) * cycle * cycle;
        },
        10e3, 50e6);
    expectNear(modulator, std::sqrt(squared) * 1e12, 0.15 * std::sqrt(squared) * 1e12, "modulator share, ps");
}

namespace {

// the typical file with every band outside the set cut to its frequency at vmid
std::string heldFile(const std::set<int>& fitted, const std::string& name) {
    const std::string path = scratchFile(name);
    std::ofstream out(path);
    for (const std::string& line : lines(caseFile("typical.params"))) {
        int band = -1;
        char kind[16] = {};
        if (std::sscanf(line.c_str(), "vco_b%d_%15[a-z]", &band, kind) == 2 && fitted.count(band) == 0 &&
            std::string(kind) != "mid")
            continue;
        out << line << '\n';
    }
    return path;
}

std::set<int> listedBands(const Run& result) {
    expect(result.status == 0 && result.err.empty() && result.out.size() == 1, "bands failed: " + describe(result));
    std::istringstream in(result.out.front());
    std::string word;
    in >> word;
    expect(word == "bands", "bands printed '" + result.out.front() + "'");
    std::set<int> found;
    int band = 0;
    while (in >> band)
        found.insert(band);
    return found;
}

}  // namespace

// the bands that figures locks in, found by the search alone, and figures again with only those fitted
MODEL_TEST(cli_bands_that_figures_locks_in) {
    const Run full = run("figures " + typical());
    std::set<int> locked;
    for (const std::string& line : full.out) {
        double channel = 0;
        int band = -1;
        if (std::sscanf(line.c_str(), "channel %lf: band %d, loop released", &channel, &band) == 2 ||
            std::sscanf(line.c_str(), "channel %lf, band %d: spur", &channel, &band) == 2)
            locked.insert(band);
    }
    expect(locked.size() >= 2, std::to_string(locked.size()) + " bands locked in");
    const std::set<int> listed = listedBands(run("bands " + typical()));
    expect(listed == locked, "bands lists other bands than figures locks in");

    const std::string held = quote(heldFile(listed, "held.params"));
    expect(listedBands(run("bands " + held)) == listed, "bands differ on the file held at vmid");
    const Run cut = run("figures " + held);
    expect(cut.status == 0 && cut.out == full.out, "figures differ with the other bands at vmid alone");

    std::set<int> shortOfOne = listed;
    const int missing = *listed.rbegin();
    shortOfOne.erase(missing);
    // figures prints its lines as it goes, so the failure comes after some of them
    const Run failed = run("figures " + quote(heldFile(shortOfOne, "short.params")));
    const std::string fragment = "band " + std::to_string(missing) + " was measured at vmid alone";
    expect(failed.status == 2 && failed.err.size() == 1 && failed.err.front().find(fragment) != std::string::npos,
           "figures without the fit of band " + std::to_string(missing) + " gave " + describe(failed));
}

MODEL_TEST(cli_bands_at_targets) {
    expect(listedBands(run("bands " + typical() + " --target 3.169e9 --target 3.2e9 --target 3.17e9")) ==
               std::set<int>{9, 10},
           "bands nearest 3.169, 3.2 and 3.17 GHz");
    expectFailure("bands " + typical() + " --target 3.2e9 --channel 25.6", "--target takes no --channel");
    expectFailure("fit " + quote(heldFile({9}, "target.params")) + " --target 3.169e9",
                  "band 10 was measured at vmid alone");
}
