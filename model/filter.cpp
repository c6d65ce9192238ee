#include "filter.h"

#include <algorithm>
#include <cmath>

namespace lapel {

namespace {

// cyclic Jacobi rotations of a symmetric 3 by 3 matrix
void diagonalise(double matrix[3][3], double vectors[3][3]) {
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            vectors[i][j] = i == j ? 1 : 0;
    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = 0;
        double scale = 0;
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j)
                (i == j ? scale : off) += matrix[i][j] * matrix[i][j];
        if (off <= 1e-30 * scale)
            return;
        for (int p = 0; p < 2; ++p) {
            for (int q = p + 1; q < 3; ++q) {
                if (matrix[p][q] == 0)
                    continue;
                const double theta = (matrix[q][q] - matrix[p][p]) / (2 * matrix[p][q]);
                const double t = (theta >= 0 ? 1 : -1) / (std::abs(theta) + std::sqrt(theta * theta + 1));
                const double c = 1 / std::sqrt(t * t + 1);
                const double s = t * c;
                for (int k = 0; k < 3; ++k) {
                    const double kp = matrix[k][p];
                    const double kq = matrix[k][q];
                    matrix[k][p] = c * kp - s * kq;
                    matrix[k][q] = s * kp + c * kq;
                }
                for (int k = 0; k < 3; ++k) {
                    const double pk = matrix[p][k];
                    const double qk = matrix[q][k];
                    matrix[p][k] = c * pk - s * qk;
                    matrix[q][k] = s * pk + c * qk;
                }
                for (int k = 0; k < 3; ++k) {
                    const double kp = vectors[k][p];
                    const double kq = vectors[k][q];
                    vectors[k][p] = c * kp - s * kq;
                    vectors[k][q] = s * kp + c * kq;
                }
            }
        }
    }
    throw ModelError("the filter's modes did not converge");
}

// (1 - exp(-rate t)) / rate, and t at a rate of zero
double charged(double rate, double t) {
    const double x = rate * t;
    if (std::abs(x) < 1e-6)
        return t * (1 - x / 2 + x * x / 6);
    return -std::expm1(-x) / rate;
}

}  // namespace

Filter::Filter(const FilterValues& values) {
    // nodes vcp, vz, vctrl
    const double capacitance[3] = {values.c2, values.c1, values.c3};
    const double g1 = 1 / values.r1;
    const double g3 = 1 / values.r3;
    const double conductance[3][3] = {{g1 + g3, -g1, -g3}, {-g1, g1, 0}, {-g3, 0, g3}};

    double matrix[3][3];
    for (int i = 0; i < 3; ++i)
        scale_[i] = 1 / std::sqrt(capacitance[i]);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            matrix[i][j] = scale_[i] * conductance[i][j] * scale_[j];
    diagonalise(matrix, modes_);

    const double largest = std::max({std::abs(matrix[0][0]), std::abs(matrix[1][1]), std::abs(matrix[2][2])});
    for (int mode = 0; mode < 3; ++mode) {
        rate_[mode] = matrix[mode][mode];
        // the charge-conserving mode is exactly zero, and rounding must not make it grow
        if (std::abs(rate_[mode]) < 1e-12 * largest)
            rate_[mode] = 0;
        input_[mode] = modes_[0][mode] * scale_[0];
    }
}

Filter::Segment Filter::segment(const FilterState& start, double current) const {
    Segment result;
    result.filter_ = this;
    const double v[3] = {start.vcp, start.vz, start.vctrl};
    for (int mode = 0; mode < 3; ++mode) {
        double sum = 0;
        for (int node = 0; node < 3; ++node)
            sum += modes_[node][mode] * v[node] / scale_[node];
        result.start_[mode] = sum;
        result.drive_[mode] = input_[mode] * current;
    }
    return result;
}

FilterState Filter::Segment::at(double t) const {
    double y[3];
    for (int mode = 0; mode < 3; ++mode) {
        const double rate = filter_->rate_[mode];
        y[mode] = start_[mode] * std::exp(-rate * t) + drive_[mode] * charged(rate, t);
    }
    double v[3];
    for (int node = 0; node < 3; ++node) {
        double sum = 0;
        for (int mode = 0; mode < 3; ++mode)
            sum += filter_->modes_[node][mode] * y[mode];
        v[node] = filter_->scale_[node] * sum;
    }
    return {v[0], v[1], v[2]};
}

double Filter::Segment::vctrl(double t) const {
    double sum = 0;
    for (int mode = 0; mode < 3; ++mode) {
        const double rate = filter_->rate_[mode];
        sum += filter_->modes_[2][mode] * (start_[mode] * std::exp(-rate * t) + drive_[mode] * charged(rate, t));
    }
    return filter_->scale_[2] * sum;
}

FilterState Filter::advance(const FilterState& start, double current, double dt) const {
    return segment(start, current).at(dt);
}

}  // namespace lapel
