#include "agreement.hpp"

#include <cmath>
#include <regex>

namespace tayra {

Figures read_figures(std::istream &in, const std::string &source)
{
    // tayra_model can print inf or nan for a figure not used here, so those parse and fail only when used
    static const std::regex line_form(
        R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|inf|nan))\s*$)");
    Figures figures;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, line_form))
            throw FigureError(source + ":" + std::to_string(number) + ": not a figure: " + line);
        figures[match[1]] = std::stod(match[2]);
    }
    if (figures.empty())
        throw FigureError(source + ": no figures");
    return figures;
}

double figure(const Figures &figures, const std::string &name, const std::string &source)
{
    auto found = figures.find(name);
    if (found == figures.end())
        throw FigureError(source + ": no " + name);
    if (!std::isfinite(found->second))
        throw FigureError(source + ": " + name + " is not finite");
    return found->second;
}

double eye_height_error_pct(double model_mv, double lane_mv)
{
    if (!std::isfinite(model_mv) || !std::isfinite(lane_mv))
        throw FigureError("eye heights must be finite");
    if (lane_mv <= 0)
        throw FigureError("the transistor eye is closed, so no relative error exists");
    return 100 * std::fabs(model_mv - lane_mv) / lane_mv;
}

double sample_offset_error_ui(double model_even, double model_odd, double lane_even, double lane_odd)
{
    for (double value : {model_even, model_odd, lane_even, lane_odd}) {
        if (!std::isfinite(value))
            throw FigureError("sampling offsets must be finite");
    }
    auto wrapped = [](double x) { return x - std::floor(x + 0.5); };
    double even = wrapped(model_even - lane_even);
    double odd = wrapped(model_odd - lane_odd);
    return std::fabs(odd) > std::fabs(even) ? odd : even;
}

}
