#include "check.hpp"
#include "corner.hpp"

using namespace tayra::model;

TEST(zq_pull_up_phase_reads_its_column)
{
    Corner corner = fixture::rectangles();
    check::that(zq_decision(corner, 20, 0, false, false), "weak pull-up at code 20 steps up");
    check::that(!zq_decision(corner, 40, 0, false, false), "strong pull-up at code 40 steps down");
    check::that(!zq_decision(corner, 20, 0, false, true), "open RZQ reads its own column");
    check::throws<ModelError>([&] { zq_decision(corner, 64, 0, false, false); }, "code 64");
}

TEST(zq_pull_down_phase_follows_the_replica)
{
    Corner corner = fixture::rectangles();
    check::that(zq_decision(corner, 32, 28, true, false), "table at the corner's pull-up code, code 28");
    check::that(!zq_decision(corner, 32, 29, true, false), "table at the corner's pull-up code, code 29");

    // a stronger replica (224 ohm at code 40) moves the trip to code 36/37, a weaker one (268.8 ohm at 20) to 16/17
    check::that(zq_decision(corner, 40, 36, true, false), "stronger replica, code 36 still weak");
    check::that(!zq_decision(corner, 40, 37, true, false), "stronger replica, code 37 strong");
    check::that(zq_decision(corner, 20, 16, true, false), "weaker replica, code 16 weak");
    check::that(!zq_decision(corner, 20, 17, true, false), "weaker replica, code 17 strong");
}

TEST(strobe_duty_interpolates_and_clamps)
{
    Corner corner = fixture::rectangles();
    check::near(strobe_duty_ui(corner, 25), 0.04, 1e-12, "tabulated code 25");
    check::near(strobe_duty_ui(corner, 27), 0.024, 1e-12, "code 27 between rows");
    check::near(strobe_duty_ui(corner, 45), -0.12, 1e-12, "code 45 between rows");
    check::near(strobe_duty_ui(corner, 63), -0.264, 1e-12, "last row");
}

TEST(duty_decision_trips_at_the_offset)
{
    Corner corner = fixture::rectangles();
    check::that(duty_decision(corner, 0.0021), "just above the trip offset");
    check::that(!duty_decision(corner, 0.0019), "just below the trip offset");
    check::that(!duty_decision(corner, -0.0021), "negative duty");
    corner.duty_polarity = -1;
    check::that(!duty_decision(corner, 0.0021), "swapped comparator");
}

TEST(duty_filter_two_sections)
{
    DutyFilter one(10.0, 0.0);
    one.advance(10.0, 1.0);
    check::near(one.output_ui(), 1.0 - 2.0 / std::exp(1.0), 1e-12, "two sections after one time constant");

    DutyFilter four(10.0, 0.0);
    for (int i = 0; i < 4; ++i)
        four.advance(2.5, 1.0);
    check::near(four.output_ui(), one.output_ui(), 1e-12, "independent of the step");

    DutyFilter settle(10.0, 1.0);
    for (int i = 0; i < 160; ++i)
        settle.advance(2.5, 0.03);
    check::near(settle.output_ui(), 0.03, 1e-6, "settled within 400 ns");
}

TEST(drive_scale_from_legs_and_termination)
{
    Corner corner = fixture::rectangles();
    check::near(drive_scale(corner, 28, 7, 32, 7), 1.0, 1e-12, "the corner's own codes");

    // trace from the corner's levels: 34.2857 * 1.8 / 0.8 - pd(28) / 7 - 34.2857
    double driver = corner.pd_ohm[28] / 7;
    double termination = 240.0 / 7;
    double trace = termination * 1.8 / 0.8 - driver - termination;
    double doubled = (1.8 * (termination / 2) / (driver + trace + termination / 2)) / 0.8;
    check::near(drive_scale(corner, 28, 7, 32, 14), doubled, 1e-9, "twice the termination legs");
    check::that(doubled < 0.7 && doubled > 0.55, "doubled termination about two thirds");

    check::that(drive_scale(corner, 40, 7, 32, 7) > 1.0, "stronger driver swings further");
    check::that(drive_scale(corner, 28, 7, 40, 7) < 1.0, "stronger termination swings less");
    check::near(drive_scale(corner, 28, 0, 32, 7), 0.0, 0.0, "no driver legs");
    check::near(drive_scale(corner, 28, 7, 32, 0), 1.8 / 0.8, 1e-12, "no termination pulls to ground");
}

TEST(vref_taps)
{
    Corner corner = fixture::rectangles();
    check::near(vref_volts(corner, 0), 1.8 * 0.548, 1e-12, "code 0");
    check::near(vref_volts(corner, 63), 1.8 * (0.548 + 0.00565 * 63), 1e-12, "code 63");
    check::throws<ModelError>([&] { vref_volts(corner, -1); }, "code -1");
}

int main()
{
    return check::run_all();
}
