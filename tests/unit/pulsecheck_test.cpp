#include "../../tools/pulsecheck/pulse.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

using pulsecheck::CheckError;
using pulsecheck::Record;
using pulsecheck::Spectrum;

namespace {

const double pi = 3.141592653589793;

// single-pole RC with a 2 GHz corner, driven by a one-UI trapezoid
const double tau = 1 / (2 * pi * 2e9);
const double start = 100e-12;
const double edge = 50e-12;
const double flat = 575e-12;

Spectrum rc_spectrum(double step = 5e6, int points = 4000)
{
    Spectrum spectrum;
    for (int k = 1; k <= points; ++k) {
        double f = k * step;
        spectrum.frequency.push_back(f);
        spectrum.response.push_back(1.0 / std::complex<double>(1, 2 * pi * f * tau));
    }
    return spectrum;
}

// unit ramp from t0 through the RC
double ramp_response(double t, double t0)
{
    double u = t - t0;
    return u <= 0 ? 0 : u - tau * (1 - std::exp(-u / tau));
}

double trapezoid(double t)
{
    double u = t - start;
    if (u <= 0 || u >= 2 * edge + flat)
        return 0;
    if (u < edge)
        return u / edge;
    if (u <= edge + flat)
        return 1;
    return (2 * edge + flat - u) / edge;
}

double trapezoid_response(double t)
{
    return (ramp_response(t, start) - ramp_response(t, start + edge) - ramp_response(t, start + edge + flat)
            + ramp_response(t, start + 2 * edge + flat)) / edge;
}

Record rc_record(double gain = 1, double shift = 0)
{
    Record record;
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-12;
        record.time.push_back(t);
        record.input.push_back(trapezoid(t));
        record.output.push_back(gain * trapezoid_response(t - shift));
    }
    return record;
}

void write_files(const Spectrum &spectrum, const Record &record, const std::string &ac, const std::string &tran)
{
    std::ofstream a(ac);
    a << " frequency h_re h_im\n";
    for (std::size_t k = 0; k < spectrum.frequency.size(); ++k)
        a << " " << spectrum.frequency[k] << " " << spectrum.response[k].real() << " " << spectrum.response[k].imag() << "\n";
    std::ofstream t(tran);
    t.precision(12);
    t << " time pulse_in pulse_out\n";
    for (std::size_t i = 0; i < record.time.size(); ++i)
        t << " " << record.time[i] << " " << record.input[i] << " " << record.output[i] << "\n";
}

int run(const std::vector<std::string> &args, const std::string &folder, std::string &out)
{
    std::ostringstream text, errors;
    int status = pulsecheck::run(args, folder, text, errors);
    out = text.str();
    return status;
}

}

TEST(stimulus_spectrum_of_a_trapezoid)
{
    auto record = rc_record();
    double f = 1e9;
    auto x = pulsecheck::input_spectrum(record, {0.0, f});
    check::near(x[0].real(), edge + flat, 1e-15, "area of the pulse");
    double width = edge + flat;
    double expected = width * std::sin(pi * f * width) / (pi * f * width) * std::sin(pi * f * edge) / (pi * f * edge);
    check::near(std::abs(x[1]), std::fabs(expected), 1e-15, "magnitude at 1 GHz");
}

TEST(known_rc_channel_gives_near_zero_error)
{
    // the single pole rolls off slowly, so the sweep runs to 40 GHz here
    double error = pulsecheck::error_pct(rc_spectrum(5e6, 8000), rc_record());
    check::that(error < 0.1, "rc error " + std::to_string(error));
}

TEST(gain_errors_are_large)
{
    check::near(pulsecheck::error_pct(rc_spectrum(), rc_record(2.0)), 100, 1, "twice the gain");
    check::near(pulsecheck::error_pct(rc_spectrum(), rc_record(0.5)), 50, 1, "half the gain");
    check::near(pulsecheck::error_pct(rc_spectrum(), rc_record(-1.0)), 200, 2, "sign flipped");
}

TEST(delay_errors_are_large_both_ways)
{
    double late = pulsecheck::error_pct(rc_spectrum(), rc_record(1, 50e-12));
    double early = pulsecheck::error_pct(rc_spectrum(), rc_record(1, -50e-12));
    check::that(late > 20, "50 ps late gives " + std::to_string(late));
    check::that(early > 20, "50 ps early gives " + std::to_string(early));
}

TEST(files_give_one_figure)
{
    write_files(rc_spectrum(), rc_record(), "build/test/pulsecheck_rc_ac.dat", "build/test/pulsecheck_rc_tran.dat");
    std::string out;
    int status = run({"pulsecheck_rc_ac.dat", "pulsecheck_rc_tran.dat"}, "build/test", out);
    check::that(status == 0, "clean run exits 0");
    double value = -1;
    check::that(std::sscanf(out.c_str(), "pulse_fft_error_pct = %lf", &value) == 1, "figure printed: " + out);
    check::that(value >= 0 && value < 0.3, "figure near zero");
}

TEST(bad_input_fails_with_no_figure)
{
    write_files(rc_spectrum(), rc_record(), "build/test/pulsecheck_rc_ac.dat", "build/test/pulsecheck_rc_tran.dat");
    const std::vector<std::vector<std::string>> cases = {
        {"tests/cases/no_such_file.dat", "build/test/pulsecheck_rc_tran.dat"},
        {"build/test/pulsecheck_rc_ac.dat", "tests/cases/no_such_file.dat"},
        {"tests/cases/pulsecheck_garbled_ac.dat", "build/test/pulsecheck_rc_tran.dat"},
        {"tests/cases/pulsecheck_uneven_ac.dat", "build/test/pulsecheck_rc_tran.dat"},
        {"build/test/pulsecheck_rc_tran.dat", "build/test/pulsecheck_rc_tran.dat"},
        {"build/test/pulsecheck_rc_ac.dat", "build/test/pulsecheck_rc_ac.dat"},
        {"build/test/pulsecheck_rc_ac.dat"},
    };
    for (const auto &args : cases) {
        std::string out;
        int status = run(args, "", out);
        check::that(status != 0, "non-zero exit for " + args[0]);
        check::that(out.empty(), "nothing printed for " + args[0]);
    }
}

TEST(spectrum_must_start_one_step_above_dc)
{
    auto spectrum = rc_spectrum();
    write_files(spectrum, rc_record(), "build/test/pulsecheck_rc_ac.dat", "build/test/pulsecheck_rc_tran.dat");
    check::that(pulsecheck::read_spectrum("build/test/pulsecheck_rc_ac.dat").frequency.size() == 4000, "clean grid read");

    spectrum.frequency.erase(spectrum.frequency.begin());
    spectrum.response.erase(spectrum.response.begin());
    write_files(spectrum, rc_record(), "build/test/pulsecheck_late_ac.dat", "build/test/pulsecheck_late_tran.dat");
    check::throws<CheckError>([] { pulsecheck::read_spectrum("build/test/pulsecheck_late_ac.dat"); }, "grid without its first step");
}

int main() { return check::run_all(); }
