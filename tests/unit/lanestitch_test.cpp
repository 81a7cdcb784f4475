#include "../../tools/lanestitch/stitch.hpp"
#include "check.hpp"

#include <cmath>
#include <sstream>
#include <string>

using tayra::Segment;
using tayra::Waves;
using tayra::WaveError;

namespace {

// a square wave of period 1 ns crossing 0.5 at whole and half nanoseconds, plus a ramp v = t
Waves record(double start, double stop)
{
    std::ostringstream text;
    text << "time v(clk) v(ramp)\n";
    for (double t = start; t <= stop + 1e-15; t += 10e-12) {
        double phase = std::fmod(t, 1e-9) / 1e-9;
        double clock = phase < 0.5 ? 1.0 : 0.0;
        text << t << " " << clock << " " << t * 1e9 << "\n";
    }
    return Waves::parse(text.str(), "record");
}

std::vector<double> column(const std::string &joined, int index)
{
    std::istringstream lines(joined);
    std::string line;
    std::getline(lines, line);
    std::vector<double> values;
    while (std::getline(lines, line)) {
        std::istringstream row(line);
        double value = 0;
        for (int i = 0; i <= index; ++i)
            row >> value;
        values.push_back(value);
    }
    return values;
}

}

TEST(quiet_time_picks_the_nearest_plateau_middle)
{
    auto waves = record(0, 10e-9);
    // crossings at 0.5, 1.0, 1.5 ... ns, middles at 0.75, 1.25 ...
    check::near(tayra::quiet_time(waves, "v(clk)", 0.5, 3.1e-9, 0), 3.25e-9, 2e-11, "later middle");
    check::near(tayra::quiet_time(waves, "v(clk)", 0.5, 2.9e-9, 0), 2.75e-9, 2e-11, "earlier middle");
    check::near(tayra::quiet_time(waves, "v(clk)", 0.5, 8.1e-9, 5e-9), 8.25e-9, 2e-11, "shifted axis");
}

TEST(join_moves_each_segment_onto_the_long_axis)
{
    Segment first{record(0, 6e-9), 0, 0};
    Segment second{record(0, 6e-9), 4e-9, 5.25e-9};
    auto joined = tayra::join({first, second});
    auto time = column(joined, 0);
    auto ramp = column(joined, 2);
    check::that(time.front() == 0, "starts at the first segment");
    for (std::size_t i = 1; i < time.size(); ++i)
        check::that(time[i] > time[i - 1], "time rises across the joint");
    bool seen_second = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        // the ramp carries each segment's own time, so it jumps back by the shift at the joint
        double own = time[i] >= 5.25e-9 ? time[i] - 4e-9 : time[i];
        check::near(ramp[i], own * 1e9, 1e-6, "row from its own segment");
        seen_second = seen_second || time[i] >= 5.25e-9;
    }
    check::that(seen_second, "second segment present");
    check::near(time.back(), 10e-9, 1e-12, "ends at the second segment's end on the long axis");
}

TEST(join_refuses_bad_segments)
{
    Segment first{record(0, 6e-9), 0, 0};
    Segment late{record(0, 6e-9), 4e-9, 3e-9};
    check::throws<WaveError>([&] { tayra::join({first, late}); }, "joint before the previous one");
    Segment gap{record(0, 6e-9), 8e-9, 9e-9};
    check::throws<WaveError>([&] { tayra::join({first, gap}); }, "first segment ends before the joint");
    auto other = Waves::parse("time v(clk)\n0 0\n1e-9 1\n", "other");
    Segment different{other, 0, 0.5e-9};
    check::throws<WaveError>([&] { tayra::join({first, different}); }, "different vectors");
    check::throws<WaveError>([&] { tayra::join({}); }, "no segments");
    auto flat = Waves::parse("time v(clk)\n0 0\n1e-9 0\n", "flat");
    check::throws<WaveError>([&] { tayra::quiet_time(flat, "v(clk)", 0.5, 0, 0); }, "no crossings");
}

int main() { return check::run_all(); }
