#pragma once

#include "parameters.h"

#include <string>

namespace lapel {

// a cubic through f(vlo), f(vm) and f(vhi) with slope k1 at vm, straight lines outside the window
// A band measured at vmid alone is not fitted, and answers only at vm.
struct BandFit {
    int band;
    double vm, vlo, vhi;
    double f0, k1, k2, k3;
    double flo, slo, fhi, shi;
    bool fitted;

    double frequency(double v) const;
    double gain(double v) const;

    // vctrl at which the fit meets the frequency, on the lines beyond the window where needed
    double voltageAt(double hz) const;
    bool reaches(double hz) const { return flo <= hz && hz <= fhi; }
};

BandFit fitBand(const Parameters& parameters, int band);

// the same, for a use away from vmid, so a band measured at vmid alone is an error
BandFit fittedBand(const Parameters& parameters, int band);

// band whose frequency at vmid is nearest the target
int nearestBand(const Parameters& parameters, double hz);

}  // namespace lapel
