#pragma once

#include <vector>

namespace changen {

// series chain of parallel R-L cells, each shorted by its inductor at low frequency
struct SkinCells {
    std::vector<double> resistance;
    std::vector<double> inductance;

    double resistance_at(double frequency) const;
    double inductance_at(double frequency) const;
};

// series R-C branches beside a capacitor, for a unit capacitance at the reference frequency
struct DielectricBranches {
    double direct = 1.0;
    std::vector<double> resistance;
    std::vector<double> capacitance;

    double capacitance_at(double frequency) const;
    double loss_tangent_at(double frequency) const;
};

// rise above the DC resistance of skin * sqrt(f / reference)
SkinCells fit_skin(double skin, double reference, double low, double high, int cells);

DielectricBranches fit_dielectric(double tan_delta, double reference, double low, double high, int branches);

std::vector<double> log_spaced(double low, double high, int count);

// least squares on the normal equations, with rows already weighted
std::vector<double> least_squares(const std::vector<std::vector<double>> &rows, const std::vector<double> &target);

}
