#include "oscillator.h"

#include <cmath>

namespace lapel {

namespace {

// The band search holds vctrl at exactly vmid, and the filter keeps it there to round-off.
constexpr double heldTolerance = 1e-9;

[[noreturn]] void notFitted(int band, const std::string& use) {
    throw ModelError("band " + std::to_string(band) + " was measured at vmid alone, and " + use);
}

}  // namespace

double BandFit::frequency(double v) const {
    if (!fitted) {
        if (std::abs(v - vm) > heldTolerance)
            notFitted(band, "is asked at " + std::to_string(v) + " V");
        return f0;
    }
    if (v < vlo)
        return flo + slo * (v - vlo);
    if (v > vhi)
        return fhi + shi * (v - vhi);
    const double x = v - vm;
    return f0 + x * (k1 + x * (k2 + x * k3));
}

double BandFit::gain(double v) const {
    if (!fitted)
        notFitted(band, "has no gain");
    if (v < vlo)
        return slo;
    if (v > vhi)
        return shi;
    const double x = v - vm;
    return k1 + x * (2 * k2 + 3 * x * k3);
}

double BandFit::voltageAt(double hz) const {
    if (!fitted)
        notFitted(band, "has no voltage for a frequency");
    if (hz < flo)
        return vlo + (hz - flo) / slo;
    if (hz > fhi)
        return vhi + (hz - fhi) / shi;
    double low = vlo;
    double high = vhi;
    for (int step = 0; step < 60; ++step) {
        const double middle = (low + high) / 2;
        if (frequency(middle) < hz)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

BandFit fitBand(const Parameters& parameters, int band) {
    if (band < 0 || band >= bandCount)
        throw ModelError("band " + std::to_string(band) + " is outside 0 to 15");
    const BandPoints& points = parameters.bands[band];
    BandFit fit{};
    fit.band = band;
    fit.vm = parameters.vcoMid;
    fit.vlo = parameters.vcoLow;
    fit.vhi = parameters.vcoHigh;
    fit.f0 = points.midHz;
    fit.k1 = points.gainHzV;
    fit.flo = points.lowHz;
    fit.fhi = points.highHz;
    fit.fitted = points.fitted;
    if (!fit.fitted)
        return fit;
    if (!(fit.flo < fit.f0 && fit.f0 < fit.fhi && fit.k1 > 0))
        throw ModelError("band " + std::to_string(band) + " does not rise with vctrl");

    // k2 and k3 put the cubic through both ends of the window
    const double a = fit.vlo - fit.vm;
    const double b = fit.vhi - fit.vm;
    const double ra = fit.flo - fit.f0 - fit.k1 * a;
    const double rb = fit.fhi - fit.f0 - fit.k1 * b;
    const double det = a * a * b * b * (b - a);
    fit.k2 = (ra * b * b * b - rb * a * a * a) / det;
    fit.k3 = (rb * a * a - ra * b * b) / det;

    for (int i = 0; i <= 100; ++i) {
        const double x = fit.vlo + i * (fit.vhi - fit.vlo) / 100 - fit.vm;
        if (fit.k1 + x * (2 * fit.k2 + 3 * x * fit.k3) <= 0)
            throw ModelError("the fit of band " + std::to_string(band) + " falls");
    }
    fit.slo = fit.gain(fit.vlo);
    fit.shi = fit.gain(fit.vhi);
    return fit;
}

BandFit fittedBand(const Parameters& parameters, int band) {
    const BandFit fit = fitBand(parameters, band);
    if (!fit.fitted)
        notFitted(band, "has no fit across the control window");
    return fit;
}

int nearestBand(const Parameters& parameters, double hz) {
    int best = 0;
    for (int band = 1; band < bandCount; ++band)
        if (std::abs(parameters.bands[band].midHz - hz) < std::abs(parameters.bands[best].midHz - hz))
            best = band;
    return best;
}

}  // namespace lapel
