#pragma once

#include <string>
#include <vector>

namespace tayra {

// PRBS7, x^7 + x^6 + 1, from a non-zero seed
std::vector<int> prbs7(std::size_t count, unsigned seed = 0x7f);

struct Edge {
    double time;
    double value;
};

// piecewise-linear levels, one bit per period from start, each change a ramp of rise seconds
std::vector<Edge> nrz(const std::vector<int> &bits, double start, double period, double rise, double low, double high);

// ngspice PWL source card: "NAME PLUS MINUS pwl(...)" with continuation lines
std::string pwl_card(const std::string &name, const std::string &plus, const std::string &minus, const std::vector<Edge> &points);

// The same levels as a sum of tanh steps, each crossing mid level where the ramp of rise
// seconds does and with its 20 to 80 % time, so the source sets no breakpoints.
struct Step {
    double centre;
    double height;
};

struct Smooth {
    double base;
    double scale;
    std::vector<Step> steps;
};

Smooth smooth_nrz(const std::vector<int> &bits, double start, double period, double rise, double low, double high);

double smooth_value(const Smooth &wave, double time);

// ngspice B-source card: "NAME PLUS MINUS v = base + height*tanh((time-centre)*scale) ..."
std::string smooth_card(const std::string &name, const std::string &plus, const std::string &minus, const Smooth &wave);

}
