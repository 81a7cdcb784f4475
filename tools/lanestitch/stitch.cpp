#include "stitch.hpp"

#include <cmath>
#include <cstdio>
#include <limits>

namespace tayra {

double quiet_time(const Waves &waves, const std::string &quiet, double level, double around, double shift)
{
    const auto &time = waves.time();
    const auto &value = waves.column(quiet);

    std::vector<double> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1] - level;
        double b = value[i] - level;
        if ((a < 0) != (b < 0) && a != b)
            crossings.push_back(shift + time[i - 1] + (time[i] - time[i - 1]) * a / (a - b));
    }

    double best = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t i = 1; i < crossings.size(); ++i) {
        double middle = 0.5 * (crossings[i - 1] + crossings[i]);
        if (std::isnan(best) || std::fabs(middle - around) < std::fabs(best - around))
            best = middle;
    }
    if (std::isnan(best))
        throw WaveError("quiet_time: " + quiet + " has fewer than two crossings");
    return best;
}

std::string join(const std::vector<Segment> &segments)
{
    if (segments.empty())
        throw WaveError("join: no segments");
    const auto &names = segments.front().waves.names();
    for (const auto &segment : segments) {
        if (segment.waves.names() != names)
            throw WaveError("join: segments carry different vectors");
    }

    std::string text;
    for (std::size_t i = 0; i < names.size(); ++i)
        text += (i ? " " : "") + names[i];
    text += "\n";

    char field[32];
    for (std::size_t k = 0; k < segments.size(); ++k) {
        const auto &segment = segments[k];
        double from = segment.joint;
        double to = k + 1 < segments.size() ? segments[k + 1].joint : std::numeric_limits<double>::infinity();
        if (!(to > from))
            throw WaveError("join: joints do not rise from segment to segment");

        const auto &time = segment.waves.time();
        double first = segment.shift + time.front();
        double last = segment.shift + time.back();
        if (from < first || (k + 1 < segments.size() && to > last))
            throw WaveError("join: segment " + std::to_string(k) + " does not cover its span");

        std::size_t rows = 0;
        for (std::size_t row = 0; row < time.size(); ++row) {
            double t = segment.shift + time[row];
            if (t < from || t >= to)
                continue;
            std::snprintf(field, sizeof field, "%.12e", t);
            text += field;
            for (std::size_t column = 1; column < names.size(); ++column) {
                std::snprintf(field, sizeof field, " %.9e", segment.waves.column(names[column])[row]);
                text += field;
            }
            text += "\n";
            ++rows;
        }
        if (rows < 2)
            throw WaveError("join: segment " + std::to_string(k) + " gives fewer than two rows");
    }
    return text;
}

}
