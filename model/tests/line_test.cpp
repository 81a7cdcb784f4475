#include "check.hpp"
#include "corner.hpp"
#include "line.hpp"

#include <cmath>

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

namespace {

// skin-effect pulse cut at 25 UI: a raised-cosine main cursor, whose samples once per UI sum to its peak, and a
// 1/sqrt tail still 8 mV deep at the cut
std::vector<double> skin_pulse(double &dc_v)
{
    std::vector<double> values;
    for (int i = 0; i <= 25 * 125; ++i) {
        double t = i * 5.0;
        double v = t < 1250 ? -0.25 * (1 - std::cos(3.14159265358979 * t / 625)) : 0.0;
        v += -0.04 * (1 - std::exp(-t / 200)) / std::sqrt(t / 625 + 0.5);
        values.push_back(v);
    }
    dc_v = -0.875;
    return values;
}

// far pad during a run of zeros launched once per UI
double after_zeros(const Pulse &victim, const Pulse &crosstalk, int zeros, double t_ps, bool forget)
{
    Line line(victim, crosstalk, 1.2);
    for (int n = 0; n < zeros; ++n) {
        line.launch(n * ui_ps, 1.0, 0.0);
        if (forget)
            line.forget_before(n * ui_ps - 4 * ui_ps);
    }
    return line.level(t_ps);
}

}

TEST(long_run_of_zeros_settles)
{
    double dc_v = 0;
    std::vector<double> values = skin_pulse(dc_v);
    Pulse table(values, 5.0);
    Pulse victim = settling_pulse(values, 5.0, dc_v);
    Pulse quiet = decaying_pulse(std::vector<double>(values.size(), 0.0), 5.0);
    double centre = pulse_centre_ps(values, 5.0);
    check::that(std::fabs(values.back()) > 1e-3, "the cut pulse still has a tail");
    check::that(victim.tail_ps() > 2 * ui_ps, "a tail of several UI");

    // the table alone leaves the run short of its level
    double plain = after_zeros(table, quiet, 2000, 1996 * ui_ps + centre, true);
    check::that(plain - (1.2 + dc_v) > 0.02, "table alone stops short");

    for (bool forget : {false, true}) {
        const char *how = forget ? "with forgotten slots" : "every slot kept";
        // four UI before the end of the run, so the precursors of the next zeros are in
        check::near(after_zeros(victim, quiet, 2000, 1996 * ui_ps + centre, forget), 1.2 + dc_v, 1e-3, how);
        check::near(after_zeros(victim, quiet, 4000, 3996 * ui_ps + centre, forget), 1.2 + dc_v, 1e-3, how);
    }

    // a single zero is the table itself within the table's length
    for (double age : {0.0, 312.5, 3000.0, 15000.0, victim.length_ps() - 1})
        check::near(victim.at(age), table.at(age), 1e-12, "inside the table");
    check::near(victim.at(victim.length_ps() + 0.01), values.back(), 1e-6, "tail starts at the last sample");
}

TEST(settling_tail_of_the_small_corner)
{
    // the smooth pulses overshoot their level slightly, and the correction keeps the run on far_zero_v
    Corner corner = Corner::load(fixture::good_folder);
    Pulse victim = settling_pulse(corner.victim, corner.pulse_step_ps, corner.far_zero_v - corner.far_one_v);
    Pulse crosstalk = decaying_pulse(corner.crosstalk, corner.pulse_step_ps);
    Line line(victim, crosstalk, corner.far_one_v);
    for (int n = 0; n < 500; ++n) {
        line.launch(n * ui_ps, 1.0, 0.0);
        line.forget_before(n * ui_ps - 4 * ui_ps);
    }
    double centre = pulse_centre_ps(corner.victim, corner.pulse_step_ps);
    check::near(line.level(496 * ui_ps + centre), corner.far_zero_v, 1e-3, "500 zeros");
}

TEST(tail_inputs_that_must_fail)
{
    std::vector<double> short_pulse(200, -0.1);
    check::throws<ModelError>([&] { settling_pulse(short_pulse, 5.0, -0.9); }, "under two UI");
    check::throws<ModelError>([&] { decaying_pulse(short_pulse, 5.0); }, "under two UI, crosstalk");
    std::vector<double> garbled(600, -0.01);
    garbled[300] = std::nan("");
    check::throws<ModelError>([&] { settling_pulse(garbled, 5.0, -0.9); }, "a sample that is not a number");
    check::throws<ModelError>([&] { Pulse(garbled, 5.0, -0.001, -10.0); }, "negative time constant");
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
