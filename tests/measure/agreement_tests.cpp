#include "harness.h"
#include "measures.h"
#include "signals.h"

#include <cmath>
#include <fstream>
#include <sstream>

using namespace harness;
using lapel::PhasePoint;

namespace {

constexpr double refPeriod = 8e-9;
constexpr double ratio = 25.3527;
constexpr double step = 1e-9;
constexpr double tau = 200e-9;

// an oscillator whose phase error decays from the step, read against an ideal reference
lapel::Waveform decayingPhase(double amplitude) {
    const double oscPeriod = refPeriod / ratio;
    const auto error = [amplitude](double t) { return t < 2e-9 ? amplitude : amplitude * std::exp(-(t - 2e-9) / tau); };
    const auto phase = [error, oscPeriod](double t) { return 3 + t / oscPeriod + error(t) / oscPeriod; };
    const std::vector<double> refEdges = signals::edges(2e-9, refPeriod, 400);
    const auto ref = signals::clockWithDuty(refEdges, std::vector<double>(399, 0.5), 60e-12);
    return signals::sample(signals::uniformGrid(0, 3.2e-6, 20e-12), {{"v(phase)", phase}, {"v(ref)", ref}});
}

std::vector<PhasePoint> exactDecay(double amplitude, double decay, double delay) {
    std::vector<PhasePoint> points;
    for (int index = 0; index < 390; ++index) {
        const double t = index * refPeriod;
        const double shifted = std::max(0.0, t - delay);
        points.push_back({t, amplitude * std::exp(-shifted / decay) - amplitude});
    }
    return points;
}

// largest difference of two unit step responses that decay with different time constants
double decayDifferencePct(double first, double second) {
    double worst = 0;
    for (int index = 0; index < 390; ++index) {
        const double t = index * refPeriod;
        worst = std::max(worst, std::fabs(std::exp(-t / first) - std::exp(-t / second)));
    }
    return worst * 100;
}

std::vector<PhasePoint> parsed(const std::string& text) {
    std::istringstream in(text);
    return lapel::parseTrajectory(in, "case");
}

}  // namespace

MEASURE_TEST(trajectory_follows_a_decaying_phase_error) {
    const lapel::Waveform wave = decayingPhase(step);
    const std::vector<PhasePoint> points =
        lapel::phaseTrajectory(wave, "v(phase)", "v(ref)", ratio, signals::middle, {1.5e-9, 3.19e-6});
    expect(points.size() == 399, std::to_string(points.size()) + " points");
    for (std::size_t index = 0; index < points.size(); index += 37) {
        const double t = points[index].time + 1.5e-9;
        const double expected = step * std::exp(-(t - 2e-9) / tau) - step;
        expectNear(points[index].error, expected, 2e-15, "error at point " + std::to_string(index));
    }
    expect(points[1].error < points[0].error, "a leading oscillator's error must fall as the loop pulls it back");
}

MEASURE_TEST(agreement_of_equal_trajectories_is_zero) {
    const lapel::AgreementResult result = lapel::measureAgreement(exactDecay(step, tau, 0), exactDecay(step, tau, 0), 64);
    expectNear(result.errorPct, 0, 1e-9, "model_error_pct");
    expect(result.points == 390, std::to_string(result.points) + " points compared");
    expectNear(result.referenceStep, step, 1e-14, "run_step_s");
}

MEASURE_TEST(agreement_reads_each_run_against_its_own_step) {
    // the model starts 20% short of the run's step and settles alike, so the responses agree
    const lapel::AgreementResult result =
        lapel::measureAgreement(exactDecay(step, tau, 0), exactDecay(0.8 * step, tau, 0), 64);
    expectNear(result.errorPct, 0, 1e-6, "model_error_pct of a smaller step");
    expectNear(result.modelStep, 0.8 * step, 1e-14, "model_step_s");
}

MEASURE_TEST(agreement_of_a_slower_and_a_faster_loop) {
    const double expected = decayDifferencePct(tau, 1.25 * tau);
    expect(expected > 5 && expected < 15, "the case's own difference is " + std::to_string(expected));
    const lapel::AgreementResult slow = lapel::measureAgreement(exactDecay(step, tau, 0), exactDecay(step, 1.25 * tau, 0), 64);
    expectNear(slow.errorPct, expected, 0.01, "model_error_pct, model slower");
    const lapel::AgreementResult fast = lapel::measureAgreement(exactDecay(step, 1.25 * tau, 0), exactDecay(step, tau, 0), 64);
    expectNear(fast.errorPct, expected, 0.01, "model_error_pct, model faster");
    expect(slow.worstTime > 0 && slow.worstTime < 4 * tau, "worst_at_s " + std::to_string(slow.worstTime));
}

MEASURE_TEST(agreement_refuses_steps_of_opposite_sign) {
    expectThrows([] { lapel::measureAgreement(exactDecay(step, tau, 0), exactDecay(-step, tau, 0), 64); }, "opposite signs",
                 "a model stepped the other way");
    expectThrows([] { lapel::measureAgreement(exactDecay(step, tau, 0), exactDecay(0, tau, 0), 64); }, "no step",
                 "a model with no step");
}

MEASURE_TEST(agreement_picks_the_worst_in_either_order) {
    std::vector<PhasePoint> reference = exactDecay(step, tau, 0);
    std::vector<PhasePoint> bumped = reference;
    bumped[10].error += 0.05e-9;
    bumped[200].error -= 0.12e-9;
    const lapel::AgreementResult first = lapel::measureAgreement(reference, bumped, 64);
    expectNear(first.errorPct, 12, 1e-4, "model_error_pct, bump late");
    expectNear(first.worstTime, 200 * refPeriod, 1e-15, "worst_at_s, bump late");
    bumped[10].error += 0.1e-9;
    const lapel::AgreementResult second = lapel::measureAgreement(reference, bumped, 64);
    expectNear(second.errorPct, 15, 1e-4, "model_error_pct, bump early");
    expectNear(second.worstTime, 10 * refPeriod, 1e-15, "worst_at_s, bump early");
}

MEASURE_TEST(agreement_interpolates_a_model_on_its_own_grid) {
    std::vector<PhasePoint> model;
    for (int index = 0; index < 3100; ++index) {
        const double t = index * 1e-9;
        model.push_back({t, step * std::exp(-t / tau) - step});
    }
    const lapel::AgreementResult result = lapel::measureAgreement(exactDecay(step, tau, 0), model, 64);
    expect(result.errorPct < 0.1, "model_error_pct " + std::to_string(result.errorPct) + " for the same decay");
}

MEASURE_TEST(trajectory_file_must_be_whole) {
    expectThrows([] { parsed("0 1e-9\n8e-9 word\n"); }, "case:2", "a word for a number");
    expectThrows([] { parsed("0 1e-9\n8e-9\n"); }, "case:2", "a missing column");
    expectThrows([] { parsed("0 1e-9\n8e-9 1e-10 3\n"); }, "case:2", "an extra column");
    expectThrows([] { parsed("0 1e-9\n8e-9 nan\n"); }, "case:2", "a nan");
    expectThrows([] { parsed("8e-9 1e-9\n0 1e-10\n"); }, "does not follow", "time running back");
    expectThrows([] { parsed("# only a comment\n0 1e-9\n"); }, "holds 1 points", "a single point");
    expectThrows([] { lapel::readTrajectory(scratchFile("no_such_trajectory.txt")); }, "cannot read", "a missing file");
    const std::vector<PhasePoint> good = parsed("# time error\n0 1e-9\n\n8e-9 5e-10  # settling\n");
    expect(good.size() == 2 && good[1].error == 5e-10, "comments and blank lines are skipped");
}

MEASURE_TEST(agreement_needs_enough_overlap) {
    const std::vector<PhasePoint> whole = exactDecay(step, tau, 0);
    const std::vector<PhasePoint> shortModel(whole.begin(), whole.begin() + 40);
    expectThrows([&] { lapel::measureAgreement(whole, shortModel, 64); }, "fewer than 66",
                 "a model shorter than its settled window");
}
