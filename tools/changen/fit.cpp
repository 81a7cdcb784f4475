#include "fit.hpp"

#include <cmath>
#include <stdexcept>
#include <utility>

namespace changen {

namespace {

constexpr double two_pi = 6.283185307179586;

const int points_per_decade = 20;

// skin corners reach past the band so the sqrt(f) rise holds up to its edges
const double skin_overreach = 1.5;

std::vector<double> fit_points(double low, double high)
{
    int count = static_cast<int>(std::ceil(std::log10(high / low) * points_per_decade)) + 1;
    return log_spaced(low, high, count);
}

}

std::vector<double> log_spaced(double low, double high, int count)
{
    if (!(low > 0 && high > low) || count < 1)
        throw std::invalid_argument("log_spaced: bad range");
    std::vector<double> values;
    for (int i = 0; i < count; ++i) {
        double share = count == 1 ? 0.5 : double(i) / (count - 1);
        values.push_back(low * std::pow(high / low, share));
    }
    return values;
}

std::vector<double> least_squares(const std::vector<std::vector<double>> &rows, const std::vector<double> &target)
{
    if (rows.empty() || rows.size() != target.size())
        throw std::invalid_argument("least_squares: no rows");
    std::size_t n = rows[0].size();
    std::vector<std::vector<double>> normal(n, std::vector<double>(n + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r) {
        for (std::size_t i = 0; i < n; ++i) {
            for (std::size_t j = 0; j < n; ++j)
                normal[i][j] += rows[r][i] * rows[r][j];
            normal[i][n] += rows[r][i] * target[r];
        }
    }

    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t i = col + 1; i < n; ++i) {
            if (std::fabs(normal[i][col]) > std::fabs(normal[pivot][col]))
                pivot = i;
        }
        if (std::fabs(normal[pivot][col]) < 1e-300)
            throw std::runtime_error("least_squares: singular system");
        std::swap(normal[col], normal[pivot]);
        for (std::size_t i = 0; i < n; ++i) {
            if (i == col)
                continue;
            double factor = normal[i][col] / normal[col][col];
            for (std::size_t j = col; j <= n; ++j)
                normal[i][j] -= factor * normal[col][j];
        }
    }

    std::vector<double> solution(n);
    for (std::size_t i = 0; i < n; ++i)
        solution[i] = normal[i][n] / normal[i][i];
    return solution;
}

double SkinCells::resistance_at(double frequency) const
{
    double sum = 0;
    for (std::size_t k = 0; k < resistance.size(); ++k) {
        double x = two_pi * frequency * inductance[k] / resistance[k];
        sum += resistance[k] * x * x / (1 + x * x);
    }
    return sum;
}

double SkinCells::inductance_at(double frequency) const
{
    double sum = 0;
    for (std::size_t k = 0; k < resistance.size(); ++k) {
        double x = two_pi * frequency * inductance[k] / resistance[k];
        sum += inductance[k] / (1 + x * x);
    }
    return sum;
}

double DielectricBranches::capacitance_at(double frequency) const
{
    double sum = direct;
    for (std::size_t k = 0; k < capacitance.size(); ++k) {
        double x = two_pi * frequency * resistance[k] * capacitance[k];
        sum += capacitance[k] / (1 + x * x);
    }
    return sum;
}

double DielectricBranches::loss_tangent_at(double frequency) const
{
    double conductance_per_omega = 0;
    for (std::size_t k = 0; k < capacitance.size(); ++k) {
        double x = two_pi * frequency * resistance[k] * capacitance[k];
        conductance_per_omega += capacitance[k] * x / (1 + x * x);
    }
    return conductance_per_omega / capacitance_at(frequency);
}

SkinCells fit_skin(double skin, double reference, double low, double high, int cells)
{
    if (cells < 1)
        throw std::invalid_argument("fit_skin: no cells");
    auto corners = log_spaced(low / skin_overreach, high * skin_overreach, cells);
    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    for (double f : fit_points(low, high)) {
        double want = skin * std::sqrt(f / reference);
        std::vector<double> row;
        for (double corner : corners) {
            double x = f / corner;
            row.push_back(x * x / (1 + x * x) / want);
        }
        rows.push_back(row);
        target.push_back(1.0);
    }

    auto resistance = least_squares(rows, target);
    SkinCells fit;
    for (std::size_t k = 0; k < corners.size(); ++k) {
        if (!(resistance[k] > 0))
            throw std::runtime_error("fit_skin: a cell came out with no resistance, use fewer cells");
        fit.resistance.push_back(resistance[k]);
        fit.inductance.push_back(resistance[k] / (two_pi * corners[k]));
    }
    return fit;
}

DielectricBranches fit_dielectric(double tan_delta, double reference, double low, double high, int branches)
{
    if (branches < 1)
        throw std::invalid_argument("fit_dielectric: no branches");
    auto corners = log_spaced(low, high, branches);
    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    for (double f : fit_points(low, high)) {
        std::vector<double> row;
        for (double corner : corners) {
            double x = f / corner;
            row.push_back(x / (1 + x * x) / tan_delta);
        }
        rows.push_back(row);
        target.push_back(1.0);
    }

    auto capacitance = least_squares(rows, target);
    DielectricBranches fit;
    fit.direct = 0;
    for (std::size_t k = 0; k < corners.size(); ++k) {
        if (!(capacitance[k] > 0))
            throw std::runtime_error("fit_dielectric: a branch came out with no capacitance, use fewer branches");
        fit.capacitance.push_back(capacitance[k]);
        fit.resistance.push_back(1.0 / (two_pi * corners[k] * capacitance[k]));
    }

    // branches are sized for a unit capacitor, so the direct part takes up the rest at the reference
    double branch_part = fit.capacitance_at(reference);
    fit.direct = 1.0 - branch_part;
    if (!(fit.direct > 0))
        throw std::runtime_error("fit_dielectric: loss tangent too large for the band");
    return fit;
}

}
