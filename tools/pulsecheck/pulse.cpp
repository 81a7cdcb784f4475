#include "pulse.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "../common/text.hpp"
#include "../common/wave.hpp"

namespace pulsecheck {

namespace {

constexpr double two_pi = 6.283185307179586;

using complex = std::complex<double>;

// uniform-grid tolerance as a share of the frequency, because wrdata keeps nine digits
const double grid_tolerance = 1e-6;

// integrals over one unit of u of exp(-j theta u) and of u exp(-j theta u)
void segment_weights(double theta, complex &flat, complex &ramp)
{
    const complex j(0, 1);
    if (std::fabs(theta) < 1e-3) {
        double t2 = theta * theta;
        flat = complex(1 - t2 / 6, -theta / 2);
        ramp = complex(0.5 - t2 / 8, -theta / 3);
        return;
    }
    complex e = std::exp(-j * theta);
    flat = (1.0 - e) / (j * theta);
    ramp = (e * (1.0 + j * theta) - 1.0) / (theta * theta);
}

}

Spectrum read_spectrum(const std::string &path)
{
    std::string text = tayra::read_text<CheckError>(path);

    // wave.hpp takes a time scale only, so the frequency scale is renamed before parsing
    std::size_t start = text.find_first_not_of(" \t");
    if (start == std::string::npos || text.compare(start, 9, "frequency") != 0)
        throw CheckError(path + ": header does not start with frequency");
    text.replace(start, 9, "time");

    tayra::Waves waves = tayra::Waves::parse(text, path);
    Spectrum spectrum;
    spectrum.frequency = waves.time();
    const auto &real = waves.column("h_re");
    const auto &imag = waves.column("h_im");
    for (std::size_t i = 0; i < real.size(); ++i)
        spectrum.response.emplace_back(real[i], imag[i]);

    const auto &f = spectrum.frequency;
    if (f.size() < 16)
        throw CheckError(path + ": too few frequencies");
    double step = f[1] - f[0];
    if (!(step > 0) || std::fabs(f[0] - step) > 1e-3 * step)
        throw CheckError(path + ": grid must start one step above DC");
    for (std::size_t i = 1; i < f.size(); ++i) {
        if (std::fabs(f[i] - f[i - 1] - step) > grid_tolerance * f[i])
            throw CheckError(path + ": frequency grid is not uniform");
    }
    return spectrum;
}

Record read_record(const std::string &path)
{
    tayra::Waves waves = tayra::Waves::read(path);
    Record record{waves.time(), waves.column("pulse_in"), waves.column("pulse_out")};
    if (record.time.size() < 16)
        throw CheckError(path + ": too few time points");
    return record;
}

std::vector<complex> input_spectrum(const Record &record, const std::vector<double> &frequency)
{
    std::vector<complex> spectrum(frequency.size());
    const auto &t = record.time;
    const auto &x = record.input;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        double omega = two_pi * frequency[k];
        complex sum = 0;
        for (std::size_t i = 1; i < t.size(); ++i) {
            double span = t[i] - t[i - 1];
            if (span <= 0 || (x[i - 1] == 0 && x[i] == 0))
                continue;
            complex flat, ramp;
            segment_weights(omega * span, flat, ramp);
            sum += span * std::polar(1.0, -omega * t[i - 1]) * (x[i - 1] * flat + (x[i] - x[i - 1]) * ramp);
        }
        spectrum[k] = sum;
    }
    return spectrum;
}

std::vector<double> predicted_output(const Spectrum &spectrum, const Record &record)
{
    const auto &f = spectrum.frequency;
    double step = f[1] - f[0];

    // the sweep stops short of DC, so DC takes the real part of the first point
    std::vector<double> grid{0.0};
    grid.insert(grid.end(), f.begin(), f.end());
    std::vector<complex> response{complex(spectrum.response.front().real(), 0)};
    response.insert(response.end(), spectrum.response.begin(), spectrum.response.end());

    auto stimulus = input_spectrum(record, grid);
    std::vector<complex> product(grid.size());
    for (std::size_t k = 0; k < grid.size(); ++k)
        product[k] = response[k] * stimulus[k];

    std::vector<double> output;
    output.reserve(record.time.size());
    for (double t : record.time) {
        complex turn = std::polar(1.0, two_pi * step * t);
        complex phase = turn;
        double sum = 0.5 * product[0].real();
        for (std::size_t k = 1; k < grid.size(); ++k) {
            double weight = k + 1 == grid.size() ? 0.5 : 1.0;
            sum += weight * (product[k] * phase).real();
            phase *= turn;
        }
        output.push_back(2 * step * sum);
    }
    return output;
}

double error_pct(const Spectrum &spectrum, const Record &record)
{
    auto predicted = predicted_output(spectrum, record);
    double peak = 0;
    double worst = 0;
    for (std::size_t i = 0; i < predicted.size(); ++i) {
        peak = std::max(peak, std::fabs(predicted[i]));
        worst = std::max(worst, std::fabs(record.output[i] - predicted[i]));
    }
    if (!(peak > 0) || !std::isfinite(worst))
        throw CheckError("predicted pulse response has no peak");
    return 100 * worst / peak;
}

int run(const std::vector<std::string> &args, const std::string &folder, std::ostream &out, std::ostream &err)
{
    if (args.size() != 2) {
        err << "usage: pulsecheck AC_FILE TRAN_FILE (relative to SIGNOFF_DIR when it is set)\n";
        return 2;
    }
    auto place = [&](const std::string &name) {
        if (folder.empty() || name.empty() || name[0] == '/')
            return name;
        return folder + "/" + name;
    };

    try {
        Spectrum spectrum = read_spectrum(place(args[0]));
        Record record = read_record(place(args[1]));
        double error = error_pct(spectrum, record);
        out << "pulse_fft_error_pct = " << error << "\n";
    } catch (const std::exception &error) {
        err << "pulsecheck: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}
