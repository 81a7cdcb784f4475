#include "../../tools/lanestim/stimulus.hpp"
#include "check.hpp"

#include <stdexcept>

using tayra::nrz;
using tayra::prbs7;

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

int main() { return check::run_all(); }
