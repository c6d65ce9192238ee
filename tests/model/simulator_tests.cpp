#include "harness.h"
#include "test_logic.h"

#include "figures.h"
#include "loop.h"
#include "oscillator.h"
#include "simulator.h"

#include <cmath>

using namespace harness;
using lapel::Channel;
using lapel::Simulator;

namespace {

constexpr double pi = 3.14159265358979323846;

lapel::Parameters typical() {
    return lapel::readParameters(caseFile("typical.params"));
}

// integer channel 25 (3.125 GHz), nearest band 11 at vmid
const Channel integerChannel{25, 0};
constexpr int integerBand = 11;

double lockVoltage(const lapel::Parameters& parameters) {
    return lapel::fitBand(parameters, integerBand).voltageAt(integerChannel.ratio() * parameters.referenceHz);
}

// vctrl at the first two reference edges after a release with the step
std::pair<double, double> firstControl(double step) {
    const lapel::Parameters parameters = typical();
    FixedLogic logic(integerBand, 25);
    Simulator simulator(parameters, logic);
    simulator.startFrozen(lockVoltage(parameters), step);
    simulator.record(true);
    simulator.run(2e-6);
    expect(simulator.released(), "the loop was not released");
    const auto& samples = simulator.samples();
    expect(samples.size() > 3, "too few reference edges after the release");
    return {samples[0].vctrl, samples[2].vctrl};
}

}  // namespace

// with the pump off the oscillator runs at f(V), so its phase at each reference edge is f t
MODEL_TEST(simulator_phase_of_a_free_oscillator) {
    const lapel::Parameters parameters = typical();
    FixedLogic logic(integerBand, 27, false);
    Simulator simulator(parameters, logic);
    simulator.startFrozen(0.55, 0);
    simulator.record(true);
    simulator.run(3e-6);
    const double frequency = lapel::fitBand(parameters, integerBand).frequency(0.55);
    const auto& samples = simulator.samples();
    expect(samples.size() > 300, std::to_string(samples.size()) + " reference edges in 3 us");
    double worst = 0;
    for (const lapel::PhaseSample& sample : samples)
        worst = std::max(worst, std::abs(double(sample.cycles) + sample.fraction - frequency * sample.time));
    // 1e-8 cycles is 3e-18 s at 3.1 GHz
    expectNear(worst, 0, 1e-8, "largest phase error in cycles");
}

// each against the locked start, whose vctrl moves a little as the ripple builds up
MODEL_TEST(simulator_reference_advanced_raises_vctrl) {
    const auto [lockedBefore, lockedAfter] = firstControl(0);
    const auto [before, after] = firstControl(1e-9);
    const double response = (after - before) - (lockedAfter - lockedBefore);
    // 100 uA for 1 ns onto c2 is 50 mV, spread over c3 and c1 in two cycles
    expect(response > 5e-3, "vctrl moved by " + std::to_string(response) + " V with the reference 1 ns early");
}

MODEL_TEST(simulator_reference_retarded_lowers_vctrl) {
    const auto [lockedBefore, lockedAfter] = firstControl(0);
    const auto [before, after] = firstControl(-1e-9);
    const double response = (after - before) - (lockedAfter - lockedBefore);
    expect(response < -5e-3, "vctrl moved by " + std::to_string(response) + " V with the reference 1 ns late");
}

MODEL_TEST(simulator_locked_start_holds) {
    const lapel::Parameters parameters = typical();
    FixedLogic logic(integerBand, 25);
    const auto points =
        lapel::stepResponse(parameters, logic, integerChannel, integerBand, lockVoltage(parameters), 0, 2e-6);
    double worst = 0;
    for (const lapel::StepPoint& point : points)
        worst = std::max(worst, std::abs(point.error));
    // the start has no ripple on vctrl, and the ripple's mean moves the phase by under 20 ps
    expectNear(worst, 0, 25e-12, "largest phase error from a locked start, s");
}

// a step decays, and the first edge reads the whole step, as a lag, because the ideal clock is set
// at the end
MODEL_TEST(simulator_step_settles) {
    const lapel::Parameters parameters = typical();
    for (double step : {1e-9, -0.5e-9}) {
        FixedLogic logic(integerBand, 25);
        const auto points =
            lapel::stepResponse(parameters, logic, integerChannel, integerBand, lockVoltage(parameters), step, 4e-6);
        expectNear(points.front().time, 0, 0, "time of the first edge");
        expectNear(points[1].time, 8e-9, 1e-15, "time of the second edge");
        expectNear(points.front().error, -step, 0.01 * std::abs(step), "phase error at the first edge");
        expectNear(points.back().error, 0, 0.01 * std::abs(step), "phase error after 4 us");
        double overshoot = 0;
        for (const lapel::StepPoint& point : points)
            overshoot = std::max(overshoot, point.error / step);
        expect(overshoot > 0.02 && overshoot < 0.4, "overshoot of " + std::to_string(overshoot) + " of the step");
    }
}

MODEL_TEST(simulator_locked_lead_balances_charge) {
    const lapel::Parameters parameters = typical();
    FixedLogic logic(integerBand, 25);
    Simulator simulator(parameters, logic);
    // up for lead + reset and down for reset, against the bleed over a period
    const double lead = simulator.lockedLead(0.6);
    const double charge = 100e-6 * (lead + 150e-12) - 98e-6 * 150e-12 - 12e-6 * 8e-9;
    expectNear(charge, 0, 1e-20, "charge a cycle at the locked lead");
    expectNear(lead, 0.957e-9, 1e-12, "locked lead");
}

MODEL_TEST(picks_of_the_worst_in_both_orders) {
    expect(lapel::farthestFrom({1.5e6, 2.6e6}, 2e6) == 1, "2.6 MHz is farther from 2 MHz than 1.5 MHz");
    expect(lapel::farthestFrom({2.6e6, 1.5e6}, 2e6) == 0, "2.6 MHz is farther from 2 MHz, given first");
    expect(lapel::farthestFrom({1.3e6, 2.4e6}, 2e6) == 0, "1.3 MHz is farther from 2 MHz than 2.4 MHz");
    expect(lapel::farthestFrom({2.4e6, 1.3e6}, 2e6) == 1, "1.3 MHz is farther from 2 MHz, given second");
    expect(lapel::least({55, 51}) == 1 && lapel::least({51, 55}) == 0, "least phase margin");
    expect(lapel::largest({0.5, 0.7}) == 1 && lapel::largest({0.7, 0.5}) == 0, "largest jitter");

    const lapel::LockRun fast{integerChannel, true, 12e-6, 10e-6, 9, false, 0.6};
    const lapel::LockRun slow{integerChannel, true, 15e-6, 10e-6, 9, false, 0.6};
    const lapel::LockRun never{integerChannel, false, 40e-6, 10e-6, 0, true, 0.3};
    expect(lapel::slowestLock({fast, slow}) == 1 && lapel::slowestLock({slow, fast}) == 0, "slowest lock");
    expect(lapel::slowestLock({never, slow}) == 0 && lapel::slowestLock({slow, never}) == 1, "a run without lock");
}

// the event-driven step against the linear loop's, 1 - s(t) with s(t) the step response of
// H/N = L / (1 + L), from s(t) = (2 / pi) integral of Re H(jw) sin(w t) / w dw
MODEL_TEST(simulator_step_follows_the_linear_loop) {
    const lapel::Parameters parameters = typical();
    const double vlock = lockVoltage(parameters);
    const lapel::BandFit fit = lapel::fitBand(parameters, integerBand);
    const lapel::LinearLoop loop = lapel::linearLoop(parameters, 25, fit.gain(vlock), vlock);
    const double step = 0.2e-9;
    FixedLogic logic(integerBand, 25);
    const auto points = lapel::stepResponse(parameters, logic, integerChannel, integerBand, vlock, step, 3e-6);

    const double width = 2e3;
    std::vector<double> real;
    for (double hz = width / 2; hz < 300e6; hz += width)
        real.push_back(loop.closedLoop(hz).real());
    double worst = 0;
    for (int edge : {6, 12, 25, 50, 100, 200}) {
        const double t = points[edge].time;
        double sum = 0;
        for (std::size_t i = 0; i < real.size(); ++i) {
            const double omega = 2 * pi * width * (double(i) + 0.5);
            sum += real[i] * std::sin(omega * t) / omega;
        }
        const double linear = 1 - 4 * width * sum;
        worst = std::max(worst, std::abs(linear + points[edge].error / step));
    }
    expectNear(worst, 0, 0.1, "largest difference from the linear step, as a share of the step");
}

MODEL_TEST(simulator_run_without_lock_stops_at_the_limit) {
    const lapel::Parameters parameters = typical();
    FixedLogic logic(integerBand, 25);
    const lapel::LockRun run = lapel::lockRun(parameters, logic, Channel{25, 370005}, 40e-6);
    expect(!run.locked, "a logic that never asserts lock was reported locked");
    expectNear(run.lockTime, 40e-6, 0, "lock time of a run without lock");
}

MODEL_TEST(simulator_refuses_a_step_before_the_release) {
    const lapel::Parameters parameters = typical();
    FixedLogic logic(integerBand, 25);
    const double vlock = lockVoltage(parameters);
    expectThrows([&] { lapel::stepResponse(parameters, logic, integerChannel, integerBand, vlock, 7.5e-9, 1e-6); },
                 "puts the first reference edge before the release", "a step of most of a period");
}

// a phase tone of 1 mrad peak is a sideband of 20 log10(0.5e-3) = -66.02 dBc
MODEL_TEST(spur_of_a_known_phase_tone) {
    const Channel channel{25, 4194};
    const double reference = 125e6;
    const double tone = channel.fraction / 1048576.0 * reference;
    const double frequency = channel.ratio() * reference;
    std::vector<lapel::PhaseSample> samples;
    for (std::int64_t k = 0; k < 5000; ++k) {
        const double time = double(k) / reference;
        const double phase = frequency * time + 1e-3 / (2 * pi) * std::sin(2 * pi * tone * time);
        const double whole = std::floor(phase);
        samples.push_back({k, time, std::int64_t(whole), phase - whole, 0.6});
    }
    expectNear(lapel::spurDbc(samples, channel, reference, tone), -66.02, 0.1, "sideband of 1 mrad");
    expect(lapel::spurDbc(samples, channel, reference, 2 * tone) < -100, "no second harmonic");
}

// two nodes of 0.5 rms ISF, 1.6e-22 A^2/Hz and 1.65 pC: 0.25 * 1.6e-22 / (1.65e-12^2 * (2 pi 1e6)^2)
// is -124.29 dBc/Hz at 1 MHz, and the 1/f^3 corner is 200 kHz * (0.05 / 0.5)^2 = 2 kHz
MODEL_TEST(oscillator_phase_noise_by_hand) {
    const lapel::Parameters parameters = typical();
    const double white = 10 * std::log10(0.25 * 1.6e-22 / (1.65e-12 * 1.65e-12 * std::pow(2 * pi * 1e6, 2)));
    expectNear(white, -124.29, 0.01, "hand value");
    expectNear(lapel::oscillatorPhaseNoise(parameters, 1e6), white + 10 * std::log10(1.002), 1e-6, "L at 1 MHz");
    const double corner = white + 20 * std::log10(500.0) + 10 * std::log10(2.0);
    expectNear(lapel::oscillatorPhaseNoise(parameters, 2e3), corner, 1e-6, "L at the 1/f^3 corner");
}
