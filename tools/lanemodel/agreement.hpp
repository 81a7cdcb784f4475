#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>

namespace tayra {

struct FigureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Figures = std::map<std::string, double>;

// every non-blank line must be "name = number"
Figures read_figures(std::istream &in, const std::string &source);

double figure(const Figures &figures, const std::string &name, const std::string &source);

// percent of the transistor eye height by which the model's differs from it
double eye_height_error_pct(double model_mv, double lane_mv);

// model less lane for the slicer where they differ more, signed and wrapped into [-0.5, 0.5) UI
double sample_offset_error_ui(double model_even, double model_odd, double lane_even, double lane_odd);

}
