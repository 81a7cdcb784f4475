#pragma once

#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tayra {

struct TapError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int tap_codes = 64;

struct Tap {
    double vref = 0;
    double vddq = 0;
};

// a table with columns code, vref and vddq, returned in code order
std::vector<Tap> parse_taps(const std::string &text, const std::string &origin);
std::vector<Tap> read_taps(const std::string &path);

struct LadderFigures {
    int codes = 0;
    double low_pct = 0;
    double high_pct = 0;
    double step_max_mv = 0;
    double step_min_mv = 0;
};

LadderFigures ladder_figures(const std::vector<Tap> &taps);

// the lower code wins a tie
int nearest_code(const std::vector<Tap> &taps, double level);

struct Arguments {
    std::string table;
    std::optional<double> nearest;
};

// the table defaults to vref.dat in the run folder
Arguments parse_arguments(const std::vector<std::string> &words, const char *run_folder);

// figures on out and exit status 0, or a message on err, nothing on out and status 1
int report_text(const std::string &text, const std::string &origin, std::ostream &out, std::ostream &err,
                std::optional<double> nearest = std::nullopt);
int report_file(const std::string &path, std::ostream &out, std::ostream &err,
                std::optional<double> nearest = std::nullopt);

}
