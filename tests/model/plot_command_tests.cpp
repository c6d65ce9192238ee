#include "harness.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

using namespace harness;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double referenceHz = 125e6;

void expectSuccess(const Run& result, const std::string& what) {
    std::string text = what + " exited " + std::to_string(result.status);
    for (const std::string& line : result.err)
        text += ", stderr '" + line + "'";
    expect(result.status == 0 && result.err.empty(), text);
}

void expectRefused(const std::string& arguments, const std::string& fragment) {
    const Run result = run(arguments);
    expect(result.status == 2, "'" + arguments + "' exited " + std::to_string(result.status) + ", expected 2");
    expect(result.out.empty(), "'" + arguments + "' printed on stdout");
    expect(result.err.size() == 1 && result.err.front().find(fragment) != std::string::npos,
           "'" + arguments + "' said '" + (result.err.empty() ? "" : result.err.front()) + "', expected '" +
               fragment + "'");
}

std::vector<double> numbers(const std::string& line) {
    std::istringstream in(line);
    std::vector<double> result;
    double value = 0;
    while (in >> value)
        result.push_back(value);
    return result;
}

std::string typical() {
    return "'" + caseFile("typical.params") + "'";
}

// the figures at 25.6 once for every test that compares with them
const Run& figuresAt25p6() {
    static const Run result = run("figures " + typical() + " --channel 25.6");
    return result;
}

}  // namespace

MODEL_TEST(transient_searches_then_locks_as_the_lock_figure) {
    const Run result = run("transient " + typical() + " --channel 25.6 --stop 30e-6");
    expectSuccess(result, "transient");
    expect(result.out.front() == "t_s vctrl_v band lock", "header '" + result.out.front() + "'");
    expect(result.out.size() == 3752, std::to_string(result.out.size()) + " lines for 30 us");

    std::vector<std::vector<double>> rows;
    for (std::size_t i = 1; i < result.out.size(); ++i) {
        rows.push_back(numbers(result.out[i]));
        expect(rows.back().size() == 4, "line '" + result.out[i] + "'");
    }
    expectNear(rows.front()[0], 0, 0, "first time");
    expectNear(rows[10][0], 80e-9, 1e-15, "eleventh time");
    expectNear(rows.back()[0], 30e-6, 1e-12, "last time");

    // the band steps with vctrl held at vmid, and lock follows
    int bandChanges = 0;
    double firstLock = -1;
    for (std::size_t i = 1; i < rows.size(); ++i) {
        if (rows[i][2] != rows[i - 1][2]) {
            ++bandChanges;
            expect(firstLock < 0, "band changed after lock");
            expectNear(rows[i][1], 0.6, 1e-6, "vctrl at a band step");
        }
        if (rows[i][3] == 1 && firstLock < 0)
            firstLock = rows[i][0];
    }
    expect(rows.front()[3] == 0, "locked at the release of reset");
    expect(bandChanges >= 2, std::to_string(bandChanges) + " band steps");
    expect(rows.back()[3] == 1, "not locked at the end");

    int band = -1;
    double lockUs = -1;
    for (const std::string& line : figuresAt25p6().out)
        std::sscanf(line.c_str(), "channel 25.600000: band %d, loop released %*f us and lock %lf us", &band, &lockUs);
    expect(band >= 0 && lockUs > 0, "no lock line from figures");
    expectNear(rows.back()[2], band, 0, "band at the end");
    expectNear(firstLock, lockUs * 1e-6, 1 / referenceHz, "first sample with lock");
}

MODEL_TEST(transient_is_decimated_but_keeps_every_change) {
    const Run result = run("transient " + typical() + " --channel 25.6 --stop 100e-6");
    expectSuccess(result, "transient");
    expect(result.out.size() > 3000 && result.out.size() <= 4001 + 16,
           std::to_string(result.out.size()) + " lines for 100 us");
    int changes = 0;
    std::vector<double> previous;
    for (std::size_t i = 1; i < result.out.size(); ++i) {
        const std::vector<double> row = numbers(result.out[i]);
        if (!previous.empty() && (row[2] != previous[2] || row[3] != previous[3]))
            ++changes;
        previous = row;
    }
    expect(changes >= 3, std::to_string(changes) + " changes of band or lock");
    expectNear(previous[0], 100e-6, 1e-12, "last time");
}

// each column integrated as integrateLog does, against the shares that figures prints
MODEL_TEST(noise_columns_integrate_to_the_jitter_shares) {
    const Run result = run("noise " + typical() + " --channel 25.6");
    expectSuccess(result, "noise");
    const std::vector<std::string> names = {"modulator", "pump", "resistors", "reference", "oscillator", "total"};
    expect(result.out.front() == "offset_hz modulator pump resistors reference oscillator total",
           "header '" + result.out.front() + "'");
    expect(result.out.size() == 742, std::to_string(result.out.size()) + " lines");

    const double radians = 2 * pi * 25.6 * referenceHz;
    std::vector<double> squared(names.size(), 0.0);
    std::vector<double> previous;
    for (std::size_t i = 1; i < result.out.size(); ++i) {
        const std::vector<double> row = numbers(result.out[i]);
        expect(row.size() == names.size() + 1, "line '" + result.out[i] + "'");
        double sum = 0;
        for (std::size_t k = 1; k < names.size(); ++k)
            sum += std::pow(10.0, row[k] / 10);
        expectNear(10 * std::log10(sum), row.back(), 1e-3, "total at " + std::to_string(row[0]));
        if (!previous.empty())
            for (std::size_t k = 0; k < names.size(); ++k) {
                auto timing = [&](const std::vector<double>& r) {
                    return 2 * std::pow(10.0, r[k + 1] / 10) / (radians * radians) * r[0];
                };
                squared[k] += (timing(previous) + timing(row)) / 2 * std::log(row[0] / previous[0]);
            }
        previous = row;
    }
    expectNear(numbers(result.out[1])[0], 10e3, 1e-3, "first offset");
    expectNear(previous[0], 50e6, 1, "last offset");

    std::map<std::string, double> shares;
    double jitter = -1;
    for (const std::string& line : figuresAt25p6().out) {
        char name[32];
        double rms = 0;
        if (std::sscanf(line.c_str(), "jitter share %31[a-z]: %lf ps rms", name, &rms) == 2)
            shares[name] = rms;
        std::sscanf(line.c_str(), "jitter_ps = %lf", &jitter);
    }
    shares["total"] = jitter;
    for (std::size_t k = 0; k < names.size(); ++k) {
        expect(shares.count(names[k]) == 1, "no share printed for " + names[k]);
        const double rms = std::sqrt(squared[k]) * 1e12;
        expectNear(rms, shares[names[k]], 0.01 * shares[names[k]] + 5e-5, names[k] + " share, ps rms");
    }
}

MODEL_TEST(plot_commands_refuse_bad_arguments) {
    expectRefused("transient " + typical(), "option --channel is required");
    expectRefused("transient " + typical() + " --channel 25.6 --stop 0", "option --stop must be positive");
    expectRefused("transient " + typical() + " --channel 25.6 --stop 2us", "option --stop needs a number");
    expectRefused("transient " + typical() + " --channel 40", "outside 16 to 32");
    expectRefused("transient " + typical() + " --channel 25.6 --band 7", "unknown option --band");
    expectRefused("transient '" + caseFile("garbled.params") + "' --channel 25.6", "line 48: key vco_b9_mid_hz");
    expectRefused("noise " + typical(), "option --channel is required");
    expectRefused("noise " + typical() + " --channel 25.6 --channel 26", "option --channel given twice");
    expectRefused("noise " + typical() + " --channel 25.6 --stop 1e-6", "unknown option --stop");
    expectRefused("noise '" + caseFile("truncated.params") + "' --channel 25.6", "missing key vco_b5_mid_hz");
}
