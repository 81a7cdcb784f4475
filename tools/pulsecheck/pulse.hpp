#pragma once

#include <complex>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace pulsecheck {

struct CheckError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// AC response of the channel on a uniform grid, first point one step above DC
struct Spectrum {
    std::vector<double> frequency;
    std::vector<std::complex<double>> response;
};

// transient stimulus (source voltage) and channel output
struct Record {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> output;
};

Spectrum read_spectrum(const std::string &path);
Record read_record(const std::string &path);

// Fourier integral of the stimulus, taken as piecewise linear between samples
std::vector<std::complex<double>> input_spectrum(const Record &record, const std::vector<double> &frequency);

// inverse transform of response times stimulus, at the record's own times
std::vector<double> predicted_output(const Spectrum &spectrum, const Record &record);

// largest |transient - predicted| over the predicted peak, in percent
double error_pct(const Spectrum &spectrum, const Record &record);

// command line: AC_FILE TRAN_FILE, relative names taken from folder when it is not empty
int run(const std::vector<std::string> &args, const std::string &folder, std::ostream &out, std::ostream &err);

}
