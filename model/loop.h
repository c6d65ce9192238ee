#pragma once

#include "parameters.h"

#include <complex>

namespace lapel {

using Complex = std::complex<double>;

// small-signal loop in cycles of phase, with kvco in Hz/V
struct LinearLoop {
    FilterValues filter;
    double icp;
    double kvco;
    double ratio;
    double delay;

    // impedance at vcp and the transfer from vcp to vctrl
    Complex pumpImpedance(double hz) const;
    Complex pole3(double hz) const;

    Complex openLoop(double hz) const;
    // output phase over reference phase, divided by its dc gain N
    Complex closedLoop(double hz) const;
    // output phase over a phase added at the oscillator
    Complex errorTransfer(double hz) const;

    // vctrl per unit noise source, loop open
    Complex pumpToControl(double hz) const;
    Complex r1ToControl(double hz) const;
    Complex r3ToControl(double hz) const;
    // output phase in cycles per volt at vctrl, loop closed
    Complex controlToPhase(double hz) const;

    double openLoopPhaseDeg(double hz) const;
    double crossoverHz() const;
    double phaseMarginDeg() const;
    double bandwidthHz() const;
};

// the loop at a band and lock voltage, with the pump's mean current there
LinearLoop linearLoop(const Parameters& parameters, double ratio, double kvco, double vlock);

}  // namespace lapel
