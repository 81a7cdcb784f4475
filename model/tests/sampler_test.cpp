#include "check.hpp"
#include "corner.hpp"
#include "line.hpp"

using namespace tayra::model;

namespace {

// errors on lane 0 of die 1 with die 0's DQ late by dq_delay against its strobe, noise off
LaneCount errors_with_dq_late(const Corner &corner, double dq_delay)
{
    Hooks hooks;
    hooks.dq_delay_ps[0] = dq_delay;
    Noise noise;
    noise.on = false;
    Link link(corner, std::make_unique<PrbsLogic>(32, 28, 41, 30), std::make_unique<PrbsLogic>(32, 28, 41, 30), noise, hooks);
    link.run_until_ns(3000);
    return link.count(1, 0);
}

bool clean(const LaneCount &count)
{
    return count.bits > 2000 && count.errors == 0;
}

bool broken(const LaneCount &count)
{
    return count.errors > count.bits / 4;
}

// The bit spans 400 to 1025 ps after its launch, so the DQ can be late by at most the sample time less 400 ps
// and early by at most 1025 ps less it. Each pair straddles one end by 10 ps.
void check_sample_time(const Corner &corner, double sample_ps, const std::string &what)
{
    double late = sample_ps - 400;
    double early = 1025 - sample_ps;
    check::that(clean(errors_with_dq_late(corner, late - 10)), what + ": DQ 10 ps less late than the bit's start");
    check::that(broken(errors_with_dq_late(corner, late + 10)), what + ": DQ 10 ps later than the bit's start");
    check::that(clean(errors_with_dq_late(corner, -early + 10)), what + ": DQ 10 ps less early than the bit's end");
    check::that(broken(errors_with_dq_late(corner, -early - 10)), what + ": DQ 10 ps earlier than the bit's end");
}

}

TEST(link_samples_where_the_sampler_placement_says)
{
    Corner corner = fixture::rectangles();
    double strobe = strobe_delay_ps(corner);
    check::near(sample_delay_ps(corner, strobe, 30, true), 735, 1e-9, "half a UI, strobe, clock, aperture, less data");
    check_sample_time(corner, 735, "20 ps aperture");
}

TEST(aperture_moves_the_link_sampler_later)
{
    Corner corner = fixture::rectangles();
    corner.aperture_ps = 80;
    check_sample_time(corner, 795, "80 ps aperture");
    corner.aperture_ps = -40;
    check_sample_time(corner, 675, "aperture 40 ps before the clock");
}

TEST(data_and_clock_delays_move_the_link_sampler_apart)
{
    Corner corner = fixture::rectangles();
    corner.data_delay_ps = 240;
    check_sample_time(corner, 675, "data path 60 ps longer");
    corner.data_delay_ps = 180;
    corner.clock_delay_ps = 245;
    check_sample_time(corner, 795, "clock path 60 ps longer");
}

int main()
{
    return check::run_all();
}
