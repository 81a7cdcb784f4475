#pragma once

#include "../common/wave.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace tayra {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Crossing {
    double time;
    bool rising;
};

std::vector<Crossing> crossings(const std::vector<double> &t, const std::vector<double> &v, double threshold);

struct SerialResult {
    int words = 0;
    int bits = 0;
    int errors = 0;
    int glitches = 0;
    double clock_to_out_worst = 0;
    double clock_to_out_median = 0;
    double latency = 0;
};

// latency_ui: whole UIs from the capturing clk200 edge to the clk800 edge that starts d0
SerialResult check_serialiser(const Waves &waves, int latency_ui);

struct PredriverResult {
    int levels_checked = 0;
    int level_errors = 0;
    int drive_edges = 0;
    double delay_worst = 0;
    double overlap_worst = 0;
    double gap_min = 0;
    int mode_changes = 0;
    double mode_delay_worst = 0;
    double mode_delay_min = 0;
    double mode_cut_worst = 0;
    double energy_per_bit = 0;
    int reset_checks = 0;
    int reset_errors = 0;
};

// rst_n must hold at least one low pulse: the outputs are read as off at its end and
// halfway from its release to the next rising clk800 edge
PredriverResult check_predriver(const Waves &waves);

}
