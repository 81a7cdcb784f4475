#include "stimulus.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace tayra {

std::vector<int> prbs7(std::size_t count, unsigned seed)
{
    unsigned state = seed & 0x7f;
    if (state == 0)
        throw std::invalid_argument("prbs7: seed must be non-zero");
    std::vector<int> bits;
    bits.reserve(count);
    for (std::size_t i = 0; i < count; ++i) {
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
        bits.push_back(static_cast<int>(feedback));
        state = ((state << 1) | feedback) & 0x7f;
    }
    return bits;
}

std::vector<Edge> nrz(const std::vector<int> &bits, double start, double period, double rise, double low, double high)
{
    if (bits.empty() || period <= 0 || rise <= 0 || rise >= period)
        throw std::invalid_argument("nrz: needs bits, a period and a rise shorter than it");
    auto level = [&](int bit) { return bit ? high : low; };
    std::vector<Edge> points{{0.0, level(bits[0])}};
    for (std::size_t i = 1; i < bits.size(); ++i) {
        if (bits[i] == bits[i - 1])
            continue;
        double at = start + static_cast<double>(i) * period;
        points.push_back({at, level(bits[i - 1])});
        points.push_back({at + rise, level(bits[i])});
    }
    return points;
}

std::string pwl_card(const std::string &name, const std::string &plus, const std::string &minus, const std::vector<Edge> &points)
{
    std::string card = name + " " + plus + " " + minus + " pwl(";
    char field[64];
    for (const auto &point : points) {
        std::snprintf(field, sizeof field, "\n+ %.6e %.6e", point.time, point.value);
        card += field;
    }
    card += ")\n";
    return card;
}

Smooth smooth_nrz(const std::vector<int> &bits, double start, double period, double rise, double low, double high)
{
    if (bits.empty() || period <= 0 || rise <= 0 || rise >= period)
        throw std::invalid_argument("smooth_nrz: needs bits, a period and a rise shorter than it");

    // 20 to 80 % of a tanh step takes 2 atanh(0.6) time constants
    Smooth wave{0.0, 2 * std::atanh(0.6) / (0.6 * rise), {}};
    double half = (high - low) / 2;
    for (std::size_t i = 1; i < bits.size(); ++i) {
        if (bits[i] == bits[i - 1])
            continue;
        double height = bits[i] ? half : -half;
        wave.steps.push_back({start + static_cast<double>(i) * period + rise / 2, height});
    }
    wave.base = (bits[0] ? high : low);
    for (const auto &step : wave.steps)
        wave.base += step.height;
    return wave;
}

double smooth_value(const Smooth &wave, double time)
{
    double value = wave.base;
    for (const auto &step : wave.steps)
        value += step.height * std::tanh((time - step.centre) * wave.scale);
    return value;
}

std::string smooth_card(const std::string &name, const std::string &plus, const std::string &minus, const Smooth &wave)
{
    char field[96];
    std::snprintf(field, sizeof field, " v = %.9e", wave.base);
    std::string card = name + " " + plus + " " + minus + field;
    for (const auto &step : wave.steps) {
        std::snprintf(field, sizeof field, "\n+ %+.9e*tanh((time-%.9e)*%.9e)", step.height, step.centre, wave.scale);
        card += field;
    }
    card += "\n";
    return card;
}

}
