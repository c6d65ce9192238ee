#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <vector>

namespace lapel {

// one-sided power density of a sampled signal by Welch's method (Hann windows, half overlap,
// mean removed from each), in units squared per hertz, bin k at k * rate / length
std::vector<double> welchDensity(const std::vector<double>& signal, double rate, std::size_t length);

// integral of a Welch density over the bins whose frequencies lie in [from, to]
double integrateBins(const std::vector<double>& density, double rate, std::size_t length, double from, double to);

// peak amplitude of the component at a frequency, by a Hann-weighted single-bin sum
double toneAmplitude(const std::vector<double>& signal, double rate, double frequency);

// integral of a density function over [from, to] by the trapezoidal rule in log frequency
template <typename Density>
double integrateLog(Density density, double from, double to, int perDecade = 200) {
    const int steps = std::max(1, int(std::ceil(std::log10(to / from) * perDecade)));
    const double ratio = std::log(to / from) / steps;
    double sum = 0;
    double previous = density(from) * from;
    for (int i = 1; i <= steps; ++i) {
        const double hz = from * std::exp(ratio * i);
        const double value = density(hz) * hz;
        sum += (previous + value) / 2 * ratio;
        previous = value;
    }
    return sum;
}

}  // namespace lapel
