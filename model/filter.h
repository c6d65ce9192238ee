#pragma once

#include "parameters.h"

namespace lapel {

// node voltages of the filter: vcp on c2, vz on c1 (behind r1), vctrl on c3 (behind r3)
struct FilterState {
    double vcp;
    double vz;
    double vctrl;
};

// exact solution of C dv/dt = -G v + e_vcp i under a constant pump current i, in the filter's
// normal modes (C^(1/2) v = Q y, each mode decaying at its own rate)
class Filter {
public:
    explicit Filter(const FilterValues& values);

    // the trajectory from a state under a constant current
    class Segment {
    public:
        FilterState at(double t) const;
        double vctrl(double t) const;

    private:
        friend class Filter;
        const Filter* filter_ = nullptr;
        double start_[3] = {};
        double drive_[3] = {};
    };

    Segment segment(const FilterState& start, double current) const;
    FilterState advance(const FilterState& start, double current, double dt) const;

    double rate(int mode) const { return rate_[mode]; }

private:
    double scale_[3];      // C^(-1/2)
    double modes_[3][3];   // Q, columns are modes
    double rate_[3];
    double input_[3];      // Q^T C^(-1/2) e_vcp
};

}  // namespace lapel
