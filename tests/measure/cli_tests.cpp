#include "harness.h"
#include "scenarios.h"
#include "signals.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

using namespace harness;
using namespace scenarios;

namespace {

// every line of a good run must read "name = number", in the order given
std::map<std::string, double> figures(const Run& result, const std::vector<std::string>& names) {
    expect(result.status == 0 && result.err.empty(), "run failed: " + describe(result));
    expect(result.out.size() == names.size(), std::to_string(result.out.size()) + " figures printed");
    std::map<std::string, double> values;
    for (std::size_t index = 0; index < names.size(); ++index) {
        const std::string& line = result.out[index];
        const std::string prefix = names[index] + " = ";
        expect(line.rfind(prefix, 0) == 0, "line '" + line + "' where '" + names[index] + "' was expected");
        const std::string number = line.substr(prefix.size());
        char* end = nullptr;
        values[names[index]] = std::strtod(number.c_str(), &end);
        expect(!number.empty() && *end == '\0', "'" + number + "' is not a number");
    }
    return values;
}

void expectFailure(const std::string& arguments, const std::string& fragment) {
    const Run result = run(arguments);
    expect(result.status == 2, "'" + arguments + "' gave " + describe(result) + ", expected exit 2");
    if (!result.out.empty())
        expect(false, "'" + arguments + "' printed a figure: '" + result.out.front() + "'");
    expect(result.err.size() == 1, "'" + arguments + "' wrote " + std::to_string(result.err.size()) + " lines on stderr");
    expect(result.err.front().find(fragment) != std::string::npos,
           "'" + arguments + "' said '" + result.err.front() + "', expected '" + fragment + "'");
}

std::string written(const lapel::Waveform& wave, const std::string& name) {
    const std::string path = scratchFile(name);
    signals::write(wave, path);
    return quote(path);
}

const std::vector<std::string> dutyNames{"duty_pct", "duty_min_pct", "duty_max_pct", "period_ps", "cycles"};

}  // namespace

MEASURE_TEST(cli_duty_of_30_and_70_percent_clocks) {
    const std::string file = quote(caseFile("clocks.txt"));
    auto low = figures(run("duty " + file + " 'v(c30)' --level 0.6"), dutyNames);
    auto high = figures(run("duty " + file + " 'v(c70)' --level 0.6 --from 0 --to 2.2e-9"), dutyNames);
    expectNear(low["duty_pct"], 30, 1e-4, "duty_pct of v(c30)");
    expectNear(low["duty_min_pct"], 30, 1e-4, "duty_min_pct of v(c30)");
    expectNear(low["duty_max_pct"], 30, 1e-4, "duty_max_pct of v(c30)");
    expectNear(low["period_ps"], 1000, 1e-3, "period_ps of v(c30)");
    expectNear(low["cycles"], 2, 0, "cycles of v(c30)");
    expectNear(high["duty_pct"], 70, 1e-4, "duty_pct of v(c70)");
}

MEASURE_TEST(cli_duty_extremes) {
    const std::vector<double> rising = signals::edges(0.3e-9, 1e-9, 5);
    const auto clock = signals::clockWithDuty(rising, {0.5, 0.6, 0.4, 0.5}, 40e-12);
    const std::string file =
        written(signals::sample(signals::uniformGrid(0, 4.6e-9, 5e-12), {{"v(clk)", clock}}), "extremes.txt");
    auto values = figures(run("duty " + file + " 'v(clk)' --level 0.6"), dutyNames);
    expectNear(values["duty_min_pct"], 40, 1e-4, "duty_min_pct");
    expectNear(values["duty_max_pct"], 60, 1e-4, "duty_max_pct");
}

MEASURE_TEST(cli_period_of_few_edges) {
    auto values = figures(run("period " + quote(caseFile("few_edges.txt")) + " 'v(clk)' --level 0.6"),
                          {"period_ps", "freq_ghz", "cycles"});
    expectNear(values["period_ps"], 1000, 1e-6, "period_ps");
    expectNear(values["freq_ghz"], 1, 1e-9, "freq_ghz");
    expectNear(values["cycles"], 1, 0, "cycles");
}

MEASURE_TEST(cli_lock_early_and_late_edge) {
    const std::vector<std::string> names{"lock_error_ps", "lock_rms_ps", "lock_worst_ps", "ref_period_ps", "osc_cycles"};
    for (double shift : {-5e-12, 5e-12}) {
        const LockCase test = lockCase({{60, shift}});
        const std::string file = written(test.wave, "lock.txt");
        auto values = figures(run("lock " + file + " 'v(osc)' 'v(ref)' --ratio 25.3527 --level 0.6 --from 1e-9 --to 50e-9"),
                              names);
        const double count = static_cast<double>(test.displacement.size());
        const double worst = shift * (1 - 1 / count) * 1e12;
        expectNear(values["lock_error_ps"], std::abs(worst), 1e-3, "lock_error_ps");
        expectNear(values["lock_worst_ps"], worst, 1e-3, "lock_worst_ps");
        expectNear(values["lock_rms_ps"], std::abs(shift) * 1e12 * std::sqrt(count - 1) / count, 1e-3, "lock_rms_ps");
        expectNear(values["osc_cycles"], count - 1, 0, "osc_cycles");
    }
}

MEASURE_TEST(cli_counts_with_planted_miscount) {
    const std::vector<std::string> names{"count_errors", "cycles_checked", "count_min", "count_max"};
    for (int latency : {-1, 0, 1}) {
        const CountCase test = countCase(codes, latency, {{9, -1}}, CodeChange::AfterEdge);
        const std::string file = written(test.wave, "counts.txt");
        std::ostringstream arguments;
        arguments.precision(12);
        arguments << "counts " << file << " 'v(osc)' 'v(div)' --p p0,p1,p2,p3 --base 16 --latency " << latency
                  << " --level 0.6 --from " << test.divEdges[2] - 1e-12;
        auto values = figures(run(arguments.str()), names);
        const std::string where = " at latency " + std::to_string(latency);
        const std::vector<int> checked(test.counts.begin() + 2, test.counts.end());
        expectNear(values["count_errors"], 1, 0, "count_errors" + where);
        expectNear(values["cycles_checked"], 13, 0, "cycles_checked" + where);
        expectNear(values["count_min"], *std::min_element(checked.begin(), checked.end()), 0, "count_min" + where);
        expectNear(values["count_max"], *std::max_element(checked.begin(), checked.end()), 0, "count_max" + where);
        expectFailure(arguments.str() + " --cycles 14", "counts needs at least 14");
    }
    const CountCase test = countCase(codes, -1, {});
    std::ostringstream arguments;
    arguments.precision(12);
    arguments << "counts " << written(test.wave, "counts.txt") << " 'v(osc)' 'v(div)' --p p0,p1,p2,p3 --latency -2"
              << " --level 0.6 --from " << test.divEdges[2] - 1e-12;
    expectFailure(arguments.str(), "must be -1 or more");
}

MEASURE_TEST(cli_lock_of_phase_early_and_late_cycle) {
    const std::vector<std::string> names{"lock_error_ps", "lock_rms_ps", "lock_worst_ps", "ref_period_ps", "osc_cycles"};
    for (double shift : {-5e-12, 5e-12}) {
        const LockCase test = lockPhaseCase({{60, shift}});
        const std::string file = written(test.wave, "phase.txt");
        auto values = figures(
            run("lock " + file + " 'v(phase)' 'v(ref)' --osc-phase --ratio 25.3527 --level 0.6 --from 1e-9 --to 50e-9"),
            names);
        const double count = static_cast<double>(test.displacement.size());
        const double worst = shift * (1 - 1 / count) * 1e12;
        // the file's nine digits hold the phase to about 1e-6 of a cycle, 0.3 fs
        expectNear(values["lock_worst_ps"], worst, 2e-3, "lock_worst_ps");
        expectNear(values["lock_error_ps"], std::abs(worst), 2e-3, "lock_error_ps");
        expectNear(values["osc_cycles"], count - 1, 0, "osc_cycles");
    }
}

MEASURE_TEST(cli_lock_of_phase_fails_on_bad_phase) {
    const std::string lock = " 'v(phase)' 'v(ref)' --osc-phase --ratio 25.3527 --level 0.6 --from 0";
    expectFailure("lock " + quote(caseFile("phase_backwards.txt")) + lock, "falls from");
    expectFailure("lock " + quote(caseFile("phase_garbled.txt")) + lock, "is not a finite number");
    const std::string clocks = quote(caseFile("clocks.txt"));
    expectFailure("lock " + clocks + " 'v(c30)' 'v(c70)' --osc-phase --ratio 2 --level 0.6 --from 0", "falls from");
    expectFailure("lock " + clocks + " 'v(c30)' 'v(c70)' --osc-phase --osc-phase --ratio 2 --level 0.6 --from 0",
                  "option --osc-phase given twice");
}

MEASURE_TEST(cli_step_in_both_directions) {
    const std::vector<std::string> names{"step_ps", "step_sign", "phase_before_ps", "phase_after_ps"};
    for (double sign : {1.0, -1.0}) {
        const std::string file = written(stepCase(100e-12, 100e-12 + sign * 25e-12, 27.05e-9), "step.txt");
        auto values = figures(run("step " + file + " 'v(a)' 'v(b)' --level 0.6 --at 27.05e-9"), names);
        expectNear(values["step_ps"], sign * 25, 1e-3, "step_ps");
        expectNear(values["step_sign"], sign, 0, "step_sign");
    }
}

MEASURE_TEST(cli_delta_and_tone) {
    const auto signal = [](double t) { return 0.4 + 2e6 * t + 0.05 * std::sin(2 * 3.14159265358979323846 * 1e9 * t); };
    const std::string file =
        written(signals::sample(signals::uniformGrid(0, 40e-9, 10e-12), {{"v(ctl)", signal}}), "analog.txt");
    auto delta = figures(run("delta " + file + " 'v(ctl)' --from 5e-9 --to 35e-9 --span 10e-9"), {"delta_v"});
    expectNear(delta["delta_v"], 0.04, 1e-6, "delta_v");
    auto tone = figures(run("tone " + file + " 'v(ctl)' --freq 1e9 --from 20e-9 --to 30.5e-9"), {"tone_v"});
    // the ramp adds 0.02 V over the window, whose 1 GHz share is 2 mV / pi
    expectNear(tone["tone_v"], 0.05, 1e-3, "tone_v");
}

MEASURE_TEST(cli_fails_on_bad_files) {
    const std::string duty = " 'v(clk)' --level 0.6";
    expectFailure("duty " + quote(caseFile("garbled_word.txt")) + duty, "'abc' in column 'v(clk)' is not a finite");
    expectFailure("duty " + quote(caseFile("garbled_nan.txt")) + duty, "'nan' in column 'v(clk)' is not a finite");
    expectFailure("duty " + quote(caseFile("row_short.txt")) + duty, "row has 1 fields");
    expectFailure("duty " + quote(caseFile("truncated_number.txt")) + duty, "truncated file");
    expectFailure("duty " + quote(caseFile("truncated_fields.txt")) + duty, "truncated file");
    expectFailure("duty " + quote(caseFile("no_such_file.txt")) + duty, "cannot open file");
    expectFailure("duty " + quote(caseFile("empty.txt")) + duty, "empty file");
    expectFailure("duty " + quote(caseFile("header_only.txt")) + duty, "fewer than two data rows");
    expectFailure("duty " + quote(caseFile("time_backwards.txt")) + duty, "does not increase");
    expectFailure("duty " + quote(caseFile("time_repeated.txt")) + duty, "does not increase");
}

MEASURE_TEST(cli_fails_on_bad_requests) {
    const std::string file = quote(caseFile("clocks.txt"));
    expectFailure("duty " + file + " 'v(clk)' --level 0.6", "no column 'v(clk)'");
    expectFailure("duty " + file + " 'v(c30)' --level 0.6 --to 1e-6", "outside the data");
    expectFailure("duty " + file + " 'v(c30)' --level 0.6 --from -1e-9", "outside the data");
    expectFailure("duty " + file + " 'v(c30)' --level 0.6 --to 1.5e-9", "duty needs at least 3");
    expectFailure("duty " + quote(caseFile("few_edges.txt")) + " 'v(clk)' --level 0.6", "duty needs at least 3");
    expectFailure("step " + file + " 'v(c30)' 'v(c70)' --level 0.6 --at 1.1e-9", "no phase step seen");
    expectFailure("tone " + file + " 'v(c30)' --freq 1e8 --from 0 --to 2.2e-9", "shorter than one period");
    expectFailure("duty " + file + " 'v(c30)'", "option --level is required");
    expectFailure("duty " + file + " 'v(c30)' --level high", "option --level needs a number");
    expectFailure("duty " + file + " 'v(c30)' --level nan", "option --level needs a number");
    expectFailure("duty " + file + " 'v(c30)' --level 0.6 --span 1", "unknown option --span");
    expectFailure("duty " + file + " 'v(c30)' --level", "option --level needs a value");
    expectFailure("duty " + file + " --level 0.6", "expected a file and 1 signal name");
    expectFailure("lock " + file + " 'v(c30)' 'v(c70)' --ratio 2 --level 0.6", "option --from is required");
    expectFailure("spread " + file + " 'v(c30)'", "unknown command 'spread'");
    expectFailure("", "no command given");
}

MEASURE_TEST(cli_stress_over_two_files) {
    // the pair cell with xn at 1.75 V from d to b in the first file, and 1.6 V in the second
    const std::vector<std::string> names{"time", "v(in)", "v(out)", "v(xdut.tail)", "v(xdut.bias)", "v(vdd_dut)"};
    const auto wave = [&](double peak) {
        lapel::Waveform result;
        result.names = names;
        result.columns = {{0, 1e-9, 2e-9}, {0.6, 0.2, 0.9}, {0.6, peak, 0.1}, {0.3, 0.35, 0.2}, {0.5, 0.5, 0.5},
                          {1.2, 1.2, 1.2}};
        return result;
    };
    const std::string high = written(wave(1.75), "stress_high.txt");
    const std::string low = written(wave(1.6), "stress_low.txt");
    const std::string cells = " --cells " + quote(caseFile("stress_cells.sp"));
    const std::string instances = " --instance 'xdut in out vdd_dut 0 pair' --instance 'xr a b passive'";
    for (const auto& [files, worst] : {std::pair{low + " " + high, high}, std::pair{high + " " + low, high}}) {
        const Run result = run("stress " + files + cells + instances);
        expect(result.status == 0 && result.err.empty(), "run failed: " + describe(result));
        expect(result.out.size() == 2, std::to_string(result.out.size()) + " lines printed, expected 2");
        expect(result.out[0] == "stress_v = 1.75", "figure line '" + result.out[0] + "'");
        const std::string note =
            "stress_v set by xdut.xn (sg13_lv_nmos) from d to b at 1e-09 s in " + worst.substr(1, worst.size() - 2);
        expect(result.out[1] == note, "note line '" + result.out[1] + "', expected '" + note + "'");
    }
}

MEASURE_TEST(cli_stress_fails_on_bad_input) {
    const lapel::Waveform partial = signals::sample({0, 1e-9}, {{"v(in)", [](double) { return 0.6; }},
                                                                {"v(out)", [](double) { return 1.0; }}});
    const std::string file = written(partial, "stress_partial.txt");
    const std::string cells = " --cells " + quote(caseFile("stress_cells.sp"));
    const std::string instance = " --instance 'xdut in out vdd_dut 0 pair'";
    expectFailure("stress " + file + cells + instance, "no column 'v(xdut.tail)' in the file, for terminal s");
    expectFailure("stress " + file + " --cells " + quote(caseFile("stress_garbled.sp")) + instance,
                  "'xn' is a 'vss', which is not a kit device");
    expectFailure("stress " + file + cells + " --instance 'xdut in out vdd_dut 0 pear'", "no cell file defines");
    expectFailure("stress " + file + cells + " --instance 'xr a b passive'", "hold no sg13_lv_nmos");
    expectFailure("stress " + file + " --cells " + quote(caseFile("no_such_cells.sp")) + instance, "cannot open");
    expectFailure("stress " + file + cells, "option --instance is required");
    expectFailure("stress " + file + instance, "option --cells is required");
    expectFailure("stress" + cells + instance, "expected at least one file");
    expectFailure("stress " + file + cells + instance + " --level 0.6", "unknown option --level");
    expectFailure("stress " + quote(caseFile("garbled_word.txt")) + cells + instance, "is not a finite number");
}
