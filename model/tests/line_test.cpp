#include "check.hpp"
#include "corner.hpp"
#include "line.hpp"

using namespace tayra::model;

TEST(pulse_interpolates)
{
    Pulse pulse({0.0, -1.0, -0.5}, 5.0);
    check::near(pulse.at(2.5), -0.5, 1e-12, "between samples");
    check::near(pulse.at(7.5), -0.75, 1e-12, "second span");
    check::near(pulse.at(-1.0), 0.0, 0.0, "before the launch");
    check::near(pulse.at(10.0), 0.0, 0.0, "past the table");
}

TEST(line_superposes_victim_and_neighbours)
{
    Corner corner = fixture::rectangles(0.8, 0.05);
    Pulse victim(corner.victim, 5.0), crosstalk(corner.crosstalk, 5.0);
    Line line(victim, crosstalk, 1.8);
    line.launch(625, 0.8 / 0.8, 0.0);
    line.launch(0, 0.0, 2.0);
    check::near(line.level(300), 1.8, 1e-12, "before either arrives");
    check::near(line.level(500), 1.7, 1e-12, "a one under two zero neighbours");
    check::near(line.level(1100), 1.0, 1e-12, "a zero with quiet neighbours");
    check::near(line.level(1700), 1.8, 1e-12, "after both");
}

TEST(strobe_delay_of_rectangles)
{
    // the 5 ps ramps of the table put each crossing 2.5 ps before the rectangle's edge
    Corner corner = fixture::rectangles(0.8, 0.0, 400);
    check::near(strobe_delay_ps(corner), 397.5, 0.6, "400 ps rectangle");
    Corner later = fixture::rectangles(0.8, 0.0, 1000);
    check::near(strobe_delay_ps(later), 997.5, 0.6, "1000 ps rectangle");
    corner.strobe.resize(40 * 125 + 1, 0.0);
    check::near(strobe_delay_ps(corner), 397.5, 0.6, "a 40 UI table");
}

TEST(sampler_placement)
{
    Corner corner = fixture::rectangles();
    // half a UI, the strobe's delay, the clock path and aperture, less the data path
    check::near(sample_delay_ps(corner, 397.5, 30, true), 312.5 + 397.5 + 185 + 20 - 180, 1e-9, "balanced strobe");
    check::near(sample_delay_ps(corner, 397.5, 30, false), 735, 1e-9, "balanced strobe, odd");
    // clk_e high for longer: its rising edge is early and clk_o's late, by half the error each
    check::near(sample_delay_ps(corner, 397.5, 25, true), 735 - 0.02 * 625, 1e-9, "even slicer with 0.04 UI");
    check::near(sample_delay_ps(corner, 397.5, 25, false), 735 + 0.02 * 625, 1e-9, "odd slicer with 0.04 UI");
    corner.data_delay_ps = 230;
    check::near(sample_delay_ps(corner, 397.5, 30, true), 685, 1e-9, "longer data path samples earlier on the pad");
}

TEST(slicer_clock_to_output)
{
    Corner corner = fixture::rectangles();
    check::near(clk_to_q_ps(corner, 5), 300, 1e-9, "table row");
    check::near(clk_to_q_ps(corner, -20), 210, 1e-9, "negative overdrive");
    check::near(clk_to_q_ps(corner, 500), 130, 1e-9, "clamped above");
    check::that(clk_to_q_ps(corner, 0.01) > clk_to_q_ps(corner, 0.1), "grows below the table");
    check::that(clk_to_q_ps(corner, 1e-9) > 1.5 * ui_ps, "a zero overdrive is late");
}

int main()
{
    return check::run_all();
}
