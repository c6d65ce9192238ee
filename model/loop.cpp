#include "loop.h"

#include <cmath>

namespace lapel {

namespace {

constexpr double pi = 3.14159265358979323846;

Complex jw(double hz) {
    return Complex(0, 2 * pi * hz);
}

// first frequency on a log grid at which the test turns true, refined by bisection
template <typename Test>
double firstCrossing(Test test, const char* what) {
    const double from = 1e2;
    const double to = 1e11;
    const int steps = 2000;
    double previous = from;
    if (test(from))
        throw ModelError(std::string("the loop is past its ") + what + " at 100 Hz");
    for (int i = 1; i <= steps; ++i) {
        const double hz = from * std::pow(to / from, double(i) / steps);
        if (!test(hz)) {
            previous = hz;
            continue;
        }
        double low = previous;
        double high = hz;
        for (int step = 0; step < 80; ++step) {
            const double middle = std::sqrt(low * high);
            if (test(middle))
                high = middle;
            else
                low = middle;
        }
        return std::sqrt(low * high);
    }
    throw ModelError(std::string("the loop has no ") + what + " below 100 GHz");
}

}  // namespace

Complex LinearLoop::pumpImpedance(double hz) const {
    const Complex s = jw(hz);
    const Complex branch1 = 1.0 / (filter.r1 + 1.0 / (s * filter.c1));
    const Complex branch3 = s * filter.c3 / (1.0 + s * filter.r3 * filter.c3);
    return 1.0 / (s * filter.c2 + branch1 + branch3);
}

Complex LinearLoop::pole3(double hz) const {
    return 1.0 / (1.0 + jw(hz) * filter.r3 * filter.c3);
}

Complex LinearLoop::openLoop(double hz) const {
    const Complex s = jw(hz);
    return icp * pumpImpedance(hz) * pole3(hz) * kvco / (ratio * s) * std::exp(-s * delay);
}

Complex LinearLoop::closedLoop(double hz) const {
    const Complex gain = openLoop(hz);
    return gain / (1.0 + gain);
}

Complex LinearLoop::errorTransfer(double hz) const {
    return 1.0 / (1.0 + openLoop(hz));
}

Complex LinearLoop::pumpToControl(double hz) const {
    return pumpImpedance(hz) * pole3(hz);
}

Complex LinearLoop::r1ToControl(double hz) const {
    const Complex s = jw(hz);
    const Complex branch1 = 1.0 / (filter.r1 + 1.0 / (s * filter.c1));
    return branch1 * pumpImpedance(hz) * pole3(hz);
}

Complex LinearLoop::r3ToControl(double hz) const {
    if (filter.c3 == 0)
        return 0;
    const Complex s = jw(hz);
    const Complex branch1 = 1.0 / (filter.r1 + 1.0 / (s * filter.c1));
    const Complex rest = 1.0 / (s * filter.c2 + branch1);
    const Complex load = 1.0 / (s * filter.c3);
    return load / (rest + filter.r3 + load);
}

Complex LinearLoop::controlToPhase(double hz) const {
    return kvco / jw(hz) * errorTransfer(hz);
}

// phase of each factor summed, so that it never wraps
double LinearLoop::openLoopPhaseDeg(double hz) const {
    const double radians = std::arg(pumpImpedance(hz)) + std::arg(pole3(hz)) - pi / 2 - 2 * pi * hz * delay;
    return radians * 180 / pi;
}

double LinearLoop::crossoverHz() const {
    return firstCrossing([this](double hz) { return std::abs(openLoop(hz)) < 1; }, "unity crossover");
}

double LinearLoop::phaseMarginDeg() const {
    return 180 + openLoopPhaseDeg(crossoverHz());
}

double LinearLoop::bandwidthHz() const {
    return firstCrossing([this](double hz) { return std::abs(closedLoop(hz)) < std::sqrt(0.5); }, "-3 dB point");
}

LinearLoop linearLoop(const Parameters& parameters, double ratio, double kvco, double vlock) {
    LinearLoop loop;
    loop.filter = parameters.filter;
    const double up = pumpCurrent(parameters, parameters.pumpUp, vlock);
    const double down = pumpCurrent(parameters, parameters.pumpDown, vlock);
    loop.icp = (up + down) / 2;
    loop.kvco = kvco;
    loop.ratio = ratio;
    loop.delay = parameters.dividerDelay + 0.5 / parameters.referenceHz;
    return loop;
}

}  // namespace lapel
