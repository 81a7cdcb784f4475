#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace tayra {

struct LegTableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int leg_codes = 64;
constexpr double leg_target_ohm = 240.0;

// leg resistance at 0.5 VDDQ, indexed by code
struct LegTable {
    std::vector<double> pu_ohm;
    std::vector<double> pd_ohm;
};

LegTable parse_leg_table(const std::string &text, const std::string &origin);
LegTable read_leg_table(const std::string &path);

// the codes that the deck used for the seven-leg driver
struct DriverCodes {
    int pu_code = -1;
    int pd_code = -1;
};

DriverCodes parse_driver_codes(const std::string &text, const std::string &origin);
DriverCodes read_driver_codes(const std::string &path);

struct LegPick {
    int code = -1;
    double ohm = 0;
    int spare_low = 0;
    int spare_high = 0;
};

// pull-up: the largest resistance at or below the target (the stronger code)
LegPick pick_stronger(const std::vector<double> &ohm, double target);
// pull-down: the smallest resistance at or above the target (the weaker code)
LegPick pick_weaker(const std::vector<double> &ohm, double target);

// largest change of conductance between neighbouring codes, over the smaller of the two
double step_pct(const std::vector<double> &ohm);
// conductance at the top code over conductance at code 0
double span(const std::vector<double> &ohm);

}
