#include "harness.h"

#include "filter.h"
#include "spectrum.h"

#include <cmath>
#include <random>

using namespace harness;
using lapel::Filter;
using lapel::FilterState;

namespace {

constexpr double pi = 3.14159265358979323846;
const lapel::FilterValues values{11e3, 80e-12, 2e-12, 10e3, 2.06e-12};

// the filter's equations, by fourth-order Runge-Kutta at a fine step
FilterState integrate(FilterState v, double current, double duration) {
    auto slope = [&](const FilterState& x) {
        const double i1 = (x.vcp - x.vz) / values.r1;
        const double i3 = (x.vcp - x.vctrl) / values.r3;
        return FilterState{(current - i1 - i3) / values.c2, i1 / values.c1, i3 / values.c3};
    };
    auto add = [](const FilterState& x, const FilterState& d, double h) {
        return FilterState{x.vcp + h * d.vcp, x.vz + h * d.vz, x.vctrl + h * d.vctrl};
    };
    const int steps = 20000;
    const double h = duration / steps;
    for (int i = 0; i < steps; ++i) {
        const FilterState k1 = slope(v);
        const FilterState k2 = slope(add(v, k1, h / 2));
        const FilterState k3 = slope(add(v, k2, h / 2));
        const FilterState k4 = slope(add(v, k3, h));
        v = {v.vcp + h / 6 * (k1.vcp + 2 * k2.vcp + 2 * k3.vcp + k4.vcp),
             v.vz + h / 6 * (k1.vz + 2 * k2.vz + 2 * k3.vz + k4.vz),
             v.vctrl + h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl)};
    }
    return v;
}

}  // namespace

MODEL_TEST(filter_matches_its_equations) {
    const Filter filter(values);
    const FilterState start{0.71, 0.58, 0.64};
    for (double current : {100e-6, -12e-6, 0.0}) {
        for (double duration : {50e-12, 1e-9, 40e-9}) {
            const FilterState exact = filter.advance(start, current, duration);
            const FilterState reference = integrate(start, current, duration);
            const std::string name =
                std::to_string(current * 1e6) + " uA for " + std::to_string(duration * 1e9) + " ns";
            expectNear(exact.vcp, reference.vcp, 1e-9, "vcp after " + name);
            expectNear(exact.vz, reference.vz, 1e-9, "vz after " + name);
            expectNear(exact.vctrl, reference.vctrl, 1e-9, "vctrl after " + name);
        }
    }
}

MODEL_TEST(filter_conserves_charge) {
    const Filter filter(values);
    const FilterState start{0.9, 0.5, 0.3};
    const double total = values.c1 + values.c2 + values.c3;
    const double charge = values.c2 * start.vcp + values.c1 * start.vz + values.c3 * start.vctrl;
    const FilterState late = filter.advance(start, 10e-6, 20e-6);
    // a steady current ramps every node at I / C, with r1 and r3 carrying the c1 and c3 shares
    const double acrossR1 = 10e-6 * values.r1 * values.c1 / total;
    const double acrossR3 = 10e-6 * values.r3 * values.c3 / total;
    const double mean = (charge + 10e-6 * 20e-6) / total;
    const double vz = mean - (values.c2 * acrossR1 + values.c3 * (acrossR1 - acrossR3)) / total;
    expectNear(late.vz, vz, 1e-9, "vz after 20 us of 10 uA");
    expectNear(late.vcp - late.vz, acrossR1, 1e-9, "drop across r1 with a steady 10 uA");
    expectNear(late.vcp - late.vctrl, acrossR3, 1e-9, "drop across r3 with a steady 10 uA");
    const FilterState settled = filter.advance(start, 0, 20e-6);
    expectNear(settled.vctrl, charge / total, 1e-9, "vctrl settled with no current");
    expectNear(settled.vcp, charge / total, 1e-9, "vcp settled with no current");
}

MODEL_TEST(spectrum_of_a_tone_and_white_noise) {
    const double rate = 125e6;
    const std::size_t length = 1 << 12;
    std::vector<double> signal(length * 8);
    const double tone = 1e6;
    const double amplitude = 3e-12;
    std::mt19937 generator(7);
    std::normal_distribution<double> noise(0, 1e-12);
    for (std::size_t i = 0; i < signal.size(); ++i)
        signal[i] = amplitude * std::sin(2 * pi * tone * double(i) / rate) + noise(generator);
    const std::vector<double> density = lapel::welchDensity(signal, rate, length);
    const double all = lapel::integrateBins(density, rate, length, 0, rate / 2);
    expectNear(all, amplitude * amplitude / 2 + 1e-24, 0.05 * 1e-24, "power of tone and noise");
    const double around = lapel::integrateBins(density, rate, length, 0.9e6, 1.1e6);
    expectNear(around, amplitude * amplitude / 2, 0.02 * amplitude * amplitude / 2, "power near the tone");
    expectNear(lapel::toneAmplitude(signal, rate, tone), amplitude, 0.02 * amplitude, "tone amplitude");
    expect(lapel::toneAmplitude(signal, rate, 2.3e6) < 0.05 * amplitude, "no tone at 2.3 MHz");
}

MODEL_TEST(spectrum_log_integral) {
    const double integral = lapel::integrateLog([](double hz) { return 1 / (hz * hz); }, 1e4, 5e7);
    expectNear(integral, 1 / 1e4 - 1 / 5e7, 1e-4 / 1e4, "integral of 1/f^2");
}
