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

}
