#pragma once

#include <cstddef>
#include <stdexcept>
#include <vector>

namespace tayra {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Slope { rising, falling, both };

struct Crossing {
    double time;
    bool rising;
};

// level crossings at or after start, linearly interpolated
std::vector<Crossing> crossings(const std::vector<double> &time, const std::vector<double> &value,
                                double level, Slope slope, double start);

// received index i holds sent bit i + lag
struct Alignment {
    int lag = 0;
    std::size_t bits = 0;
    std::size_t errors = 0;
};

Alignment align(const std::vector<int> &received, const std::vector<int> &sent,
                std::size_t skip, int lag_max, std::size_t min_bits);

struct Decision {
    double time;
    int slicer;
    int bit;
};

std::vector<Decision> decisions(const std::vector<double> &time, const std::vector<double> &clock,
                                const std::vector<double> &q, int slicer, double vdd, double ui,
                                double start);

struct BitCompare {
    Alignment alignment;
    std::vector<Decision> compared;
};

BitCompare compare_bits(const std::vector<Decision> &even, const std::vector<Decision> &odd,
                        const std::vector<int> &sent, std::size_t skip, int lag_max,
                        std::size_t min_bits);

// phases are in seconds within the UI, centre and edges relative to the crossing phase
struct Eye {
    double vref = 0;
    double phase = 0;
    double centre = 0;
    double left = 0;
    double right = 0;
    double height = 0;
    double low = 0;
    double high = 0;
    std::size_t bits = 0;
    int lag = 0;

    double width() const { return right - left; }
};

Eye far_pad_eye(const std::vector<double> &time, const std::vector<double> &pad, double vref,
                const std::vector<int> &sent, double ui, std::size_t skip, int lag_max,
                std::size_t min_bits, double start);

double mean_over(const std::vector<double> &time, const std::vector<double> &value,
                 double from, double to);

// a reference fed from a static ladder must end where it starts; a drift shows a false operating point
double reference_drift(const std::vector<double> &time, const std::vector<double> &reference, double span);

double data_delay(const std::vector<double> &time, const std::vector<double> &pad, double vref,
                  const std::vector<double> &slicer_p, const std::vector<double> &slicer_n,
                  double ui, double start);

struct SampleOffset {
    double even = 0;
    double odd = 0;
    double worst = 0;
    double margin = 0;
};

// A slicer takes its data an aperture after its clock crosses VDD/2, so each edge is moved by the
// aperture before the data delay refers it to the pad.
SampleOffset sample_offset(const std::vector<Decision> &edges, double delay, double aperture,
                           const Eye &eye, double ui);

struct Duty {
    double high = 0;
    double low = 0;
    double error_ui = 0;
};

Duty strobe_duty(const std::vector<double> &time, const std::vector<double> &clock, double vdd,
                 double ui, double start);

// joules per UI drawn from a supply between from and to
double energy_per_bit(const std::vector<double> &time, const std::vector<double> &current,
                      const std::vector<double> *voltage, double vdd, double from, double to,
                      double ui);

double larger_magnitude(double a, double b);

}
