#include "spectrum.h"

#include "parameters.h"

#include <cmath>

namespace lapel {

namespace {

constexpr double pi = 3.14159265358979323846;

void transform(std::vector<std::complex<double>>& data) {
    const std::size_t size = data.size();
    for (std::size_t i = 1, j = 0; i < size; ++i) {
        std::size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t span = 2; span <= size; span <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2 * pi / double(span));
        for (std::size_t start = 0; start < size; start += span) {
            std::complex<double> factor = 1;
            for (std::size_t k = 0; k < span / 2; ++k) {
                const std::complex<double> even = data[start + k];
                const std::complex<double> odd = data[start + k + span / 2] * factor;
                data[start + k] = even + odd;
                data[start + k + span / 2] = even - odd;
                factor *= turn;
            }
        }
    }
}

double hann(std::size_t i, std::size_t length) {
    return 0.5 - 0.5 * std::cos(2 * pi * double(i) / double(length));
}

}  // namespace

std::vector<double> welchDensity(const std::vector<double>& signal, double rate, std::size_t length) {
    if (length < 16 || (length & (length - 1)) != 0)
        throw ModelError("the Welch segment length must be a power of two");
    if (signal.size() < length)
        throw ModelError("a run of " + std::to_string(signal.size()) +
                         " samples is shorter than one Welch segment of " + std::to_string(length));
    double windowPower = 0;
    for (std::size_t i = 0; i < length; ++i)
        windowPower += hann(i, length) * hann(i, length);

    std::vector<double> density(length / 2 + 1, 0.0);
    int segments = 0;
    std::vector<std::complex<double>> data(length);
    for (std::size_t start = 0; start + length <= signal.size(); start += length / 2) {
        double mean = 0;
        for (std::size_t i = 0; i < length; ++i)
            mean += signal[start + i];
        mean /= double(length);
        for (std::size_t i = 0; i < length; ++i)
            data[i] = (signal[start + i] - mean) * hann(i, length);
        transform(data);
        for (std::size_t k = 0; k <= length / 2; ++k) {
            const double scale = (k == 0 || k == length / 2) ? 1 : 2;
            density[k] += scale * std::norm(data[k]) / (rate * windowPower);
        }
        ++segments;
    }
    for (double& value : density)
        value /= segments;
    return density;
}

double integrateBins(const std::vector<double>& density, double rate, std::size_t length, double from, double to) {
    const double width = rate / double(length);
    double sum = 0;
    for (std::size_t k = 1; k < density.size(); ++k) {
        const double hz = double(k) * width;
        if (hz >= from && hz <= to)
            sum += density[k] * width;
    }
    return sum;
}

double toneAmplitude(const std::vector<double>& signal, double rate, double frequency) {
    const std::size_t length = signal.size();
    double mean = 0;
    for (double value : signal)
        mean += value;
    mean /= double(length);
    std::complex<double> sum = 0;
    double weight = 0;
    for (std::size_t i = 0; i < length; ++i) {
        const double w = hann(i, length);
        sum += w * (signal[i] - mean) * std::polar(1.0, -2 * pi * frequency * double(i) / rate);
        weight += w;
    }
    return 2 * std::abs(sum) / weight;
}

}  // namespace lapel
