#include "harness.h"

#include "loop.h"

#include <cmath>

using namespace harness;
using lapel::LinearLoop;

namespace {

constexpr double pi = 3.14159265358979323846;

// second-order type-II loop, R1 and C1 alone and no delay
LinearLoop secondOrder() {
    LinearLoop loop;
    loop.filter = {11e3, 80e-12, 0, 0, 0};
    loop.icp = 100e-6;
    loop.kvco = 170e6;
    loop.ratio = 25.6;
    loop.delay = 0;
    return loop;
}

}  // namespace

// |L| = K sqrt(1 + (w/wz)^2) / w^2 with K = Icp Kvco / (N C1) in cycles and Hz/V, so the crossover solves a
// quadratic in w^2, and PM = atan(wc/wz)
MODEL_TEST(second_order_crossover_and_phase_margin) {
    const LinearLoop loop = secondOrder();
    const double gain = loop.icp * loop.kvco / (loop.ratio * loop.filter.c1);
    const double zero = 1 / (loop.filter.r1 * loop.filter.c1);
    const double a = gain * gain / (zero * zero);
    const double crossover = std::sqrt((a + std::sqrt(a * a + 4 * gain * gain)) / 2);
    expectNear(loop.crossoverHz(), crossover / (2 * pi), 1e-6 * crossover, "crossover");
    expectNear(loop.phaseMarginDeg(), std::atan(crossover / zero) * 180 / pi, 1e-4, "phase margin");
}

// H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2), whose -3 dB point is known
MODEL_TEST(second_order_bandwidth) {
    const LinearLoop loop = secondOrder();
    const double natural = std::sqrt(loop.icp * loop.kvco / (loop.ratio * loop.filter.c1));
    const double zeta = natural * loop.filter.r1 * loop.filter.c1 / 2;
    const double b = 1 + 2 * zeta * zeta;
    const double bandwidth = natural * std::sqrt(b + std::sqrt(b * b + 1)) / (2 * pi);
    expectNear(loop.bandwidthHz(), bandwidth, 1e-6 * bandwidth, "bandwidth");
    expectNear(std::abs(loop.closedLoop(1.0)), 1, 1e-6, "closed loop at 1 Hz");
}

// a delay leaves |L| alone and takes w T of phase at the crossover
MODEL_TEST(delay_costs_phase_at_crossover) {
    LinearLoop loop = secondOrder();
    const double crossover = loop.crossoverHz();
    const double margin = loop.phaseMarginDeg();
    loop.delay = 4.35e-9;
    expectNear(loop.crossoverHz(), crossover, 1e-6 * crossover, "crossover with delay");
    expectNear(loop.phaseMarginDeg(), margin - 360 * crossover * loop.delay, 1e-4, "phase margin with delay");
}

// third-order filter: the impedance at high frequency tends to C2 in parallel with C3
MODEL_TEST(third_order_impedance_limits) {
    LinearLoop loop = secondOrder();
    loop.filter = {11e3, 80e-12, 2e-12, 10e3, 2e-12};
    const double high = 1e12;
    const double expected = 1 / (2 * pi * high * loop.filter.c2);
    expectNear(std::abs(loop.pumpImpedance(high)), expected, 0.01 * expected, "|Z| far above the poles");
    const double low = 1;
    const double total = 1 / (2 * pi * low * (loop.filter.c1 + loop.filter.c2 + loop.filter.c3));
    expectNear(std::abs(loop.pumpImpedance(low)), total, 1e-4 * total, "|Z| far below the zero");
    const double pole = 1 / (2 * pi * loop.filter.r3 * loop.filter.c3);
    expectNear(std::abs(loop.pole3(pole)), std::sqrt(0.5), 1e-9, "|H3| at its pole");
}
