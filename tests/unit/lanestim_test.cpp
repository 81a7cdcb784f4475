#include "../../tools/lanestim/stimulus.hpp"
#include "check.hpp"

#include <stdexcept>

using tayra::nrz;
using tayra::prbs7;
using tayra::smooth_card;
using tayra::smooth_nrz;
using tayra::smooth_value;

namespace {

// first time after from at which the wave passes level, by bisection on a rising or falling stretch
double passes(const tayra::Smooth &wave, double level, double from, double to)
{
    bool rising = smooth_value(wave, to) > smooth_value(wave, from);
    for (int i = 0; i < 200; ++i) {
        double middle = (from + to) / 2;
        if ((smooth_value(wave, middle) < level) == rising)
            from = middle;
        else
            to = middle;
    }
    return (from + to) / 2;
}

}

TEST(prbs7_has_period_127_and_64_ones)
{
    auto bits = prbs7(254);
    int ones = 0;
    for (int i = 0; i < 127; ++i) {
        ones += bits[i];
        check::that(bits[i] == bits[i + 127], "repeats after 127 bits");
    }
    check::that(ones == 64, "64 ones in a period");
}

TEST(prbs7_longest_runs)
{
    auto bits = prbs7(127 * 2);
    int longest_one = 0, longest_zero = 0, run = 1;
    for (int i = 1; i < 254; ++i) {
        run = bits[i] == bits[i - 1] ? run + 1 : 1;
        if (bits[i])
            longest_one = std::max(longest_one, run);
        else
            longest_zero = std::max(longest_zero, run);
    }
    check::that(longest_one == 7, "seven ones in a row");
    check::that(longest_zero == 6, "six zeros in a row");
}

TEST(prbs7_first_bits_from_all_ones)
{
    auto bits = prbs7(10);
    int want[10] = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0};
    for (int i = 0; i < 10; ++i)
        check::that(bits[i] == want[i], "bit " + std::to_string(i));
}

TEST(nrz_places_edges)
{
    auto points = nrz({1, 0, 0, 1}, 1e-9, 1e-9, 0.1e-9, 0.0, 1.8);
    check::that(points.size() == 5, "start plus two ramps");
    check::near(points[0].value, 1.8, 0, "starts high");
    check::near(points[1].time, 2e-9, 1e-18, "first fall at start + period");
    check::near(points[2].time, 2.1e-9, 1e-18, "fall ends one rise later");
    check::near(points[2].value, 0.0, 0, "falls to low");
    check::near(points[3].time, 4e-9, 1e-18, "rise at start + 3 periods");
    check::near(points[4].value, 1.8, 0, "rises to high");
}

TEST(nrz_rejects_bad_input)
{
    check::throws<std::invalid_argument>([] { nrz({}, 0, 1e-9, 1e-10, 0, 1); }, "no bits");
    check::throws<std::invalid_argument>([] { nrz({1, 0}, 0, 1e-9, 2e-9, 0, 1); }, "rise longer than the period");
    check::throws<std::invalid_argument>([] { prbs7(4, 0); }, "zero seed");
}

TEST(smooth_nrz_holds_levels_between_edges)
{
    auto wave = smooth_nrz({1, 0, 0, 1, 1, 0}, 1e-9, 1e-9, 0.1e-9, 0.2, 1.8);
    int want[6] = {1, 0, 0, 1, 1, 0};
    for (int i = 0; i < 6; ++i)
        check::near(smooth_value(wave, 1e-9 + (i + 0.6) * 1e-9), want[i] ? 1.8 : 0.2, 1e-6, "level of bit " + std::to_string(i));
    check::near(smooth_value(wave, 0), 1.8, 0, "exact first level at time zero");
    check::that(wave.steps.size() == 3, "one step a change");
}

TEST(smooth_nrz_crosses_where_the_ramp_does)
{
    double rise = 90e-12;
    auto wave = smooth_nrz({0, 1, 1, 0}, 2e-9, 625e-12, rise, 0.0, 1.8);
    auto ramp = nrz({0, 1, 1, 0}, 2e-9, 625e-12, rise, 0.0, 1.8);
    double up = passes(wave, 0.9, ramp[1].time - 200e-12, ramp[1].time + 200e-12);
    double down = passes(wave, 0.9, ramp[3].time - 200e-12, ramp[3].time + 200e-12);
    check::near(up, ramp[1].time + rise / 2, 0.01e-12, "rising mid crossing");
    check::near(down, ramp[3].time + rise / 2, 0.01e-12, "falling mid crossing");
    check::that(smooth_value(wave, up + 20e-12) > 0.9, "rises on the rising edge");
    check::that(smooth_value(wave, down + 20e-12) < 0.9, "falls on the falling edge");
}

TEST(smooth_nrz_keeps_the_ramp_20_to_80_time)
{
    double rise = 90e-12;
    auto wave = smooth_nrz({1, 0}, 0, 625e-12, rise, 0.0, 1.8);
    double centre = 625e-12 + rise / 2;
    double at_80 = passes(wave, 0.8 * 1.8, centre - 200e-12, centre);
    double at_20 = passes(wave, 0.2 * 1.8, centre, centre + 200e-12);
    check::near(at_20 - at_80, 0.6 * rise, 0.01e-12, "20 to 80 % fall time");
}

TEST(smooth_card_lists_every_step)
{
    auto wave = smooth_nrz({0, 1, 0}, 1e-9, 1e-9, 0.1e-9, 0.0, 1.8);
    auto card = smooth_card("bnb1", "nb1_src", "0", wave);
    check::that(card.rfind("bnb1 nb1_src 0 v = 0.000000000e+00\n", 0) == 0, "name, nodes and base level first");
    check::that(card.find("+ +9.000000000e-01*tanh((time-2.050000000e-09)*") != std::string::npos, "rising step");
    check::that(card.find("+ -9.000000000e-01*tanh((time-3.050000000e-09)*") != std::string::npos, "falling step");
}

TEST(smooth_nrz_rejects_bad_input)
{
    check::throws<std::invalid_argument>([] { smooth_nrz({}, 0, 1e-9, 1e-10, 0, 1); }, "no bits");
    check::throws<std::invalid_argument>([] { smooth_nrz({1, 0}, 0, 1e-9, 2e-9, 0, 1); }, "rise longer than the period");
    check::throws<std::invalid_argument>([] { smooth_nrz({1, 0}, 0, 1e-9, 0, 0, 1); }, "no rise");
}

int main() { return check::run_all(); }
