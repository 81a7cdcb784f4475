#include "../../tools/lanemodel/agreement.hpp"
#include "check.hpp"

#include <cmath>
#include <sstream>

using tayra::FigureError;

namespace {

tayra::Figures parse(const std::string &text)
{
    std::istringstream in(text);
    return tayra::read_figures(in, "test");
}

check::Register known("a model 10 mV above a 400 mV eye is 2.5 percent off", [] {
    check::near(tayra::eye_height_error_pct(410, 400), 2.5, 1e-9, "error");
});

check::Register factor("a factor of 2 either way", [] {
    check::near(tayra::eye_height_error_pct(800, 400), 100, 1e-9, "model twice the lane");
    check::near(tayra::eye_height_error_pct(200, 400), 50, 1e-9, "model half the lane");
});

check::Register orders("both orders are positive and taken on the lane's eye", [] {
    check::near(tayra::eye_height_error_pct(480, 400), 20, 1e-9, "model above");
    check::near(tayra::eye_height_error_pct(400, 480), 16.6666667, 1e-6, "model below");
});

check::Register closed("a closed transistor eye has no relative error", [] {
    check::throws<FigureError>([] { tayra::eye_height_error_pct(300, 0); }, "zero eye");
    check::throws<FigureError>([] { tayra::eye_height_error_pct(300, -5); }, "negative eye");
});

check::Register offset_known("a model 0.03 UI later than the lane on both slicers", [] {
    check::near(tayra::sample_offset_error_ui(-0.05, -0.04, -0.08, -0.07), 0.03, 1e-12, "model later");
    check::near(tayra::sample_offset_error_ui(-0.08, -0.07, -0.05, -0.04), -0.03, 1e-12, "model earlier");
});

check::Register offset_worst("the slicer that differs more, in both orders", [] {
    check::near(tayra::sample_offset_error_ui(0.10, -0.02, 0.02, -0.01), 0.08, 1e-12, "even differs more");
    check::near(tayra::sample_offset_error_ui(-0.02, 0.10, -0.01, 0.02), 0.08, 1e-12, "odd differs more");
    check::near(tayra::sample_offset_error_ui(-0.02, -0.10, -0.01, 0.02), -0.12, 1e-12, "sign kept");
});

check::Register offset_wrap("offsets either side of the wrap are close", [] {
    check::near(tayra::sample_offset_error_ui(0.49, 0, -0.49, 0), -0.02, 1e-12, "across the wrap");
    check::throws<FigureError>([] { tayra::sample_offset_error_ui(0, std::nan(""), 0, 0); }, "not a number");
});

check::Register figures("figures are read by name", [] {
    auto read = parse("eye_height_mv = 512.5\nsample_offset_ui = -0.031\n\nmodel_eye_bits = 256\n");
    check::near(tayra::figure(read, "eye_height_mv", "test"), 512.5, 1e-12, "eye");
    check::near(tayra::figure(read, "sample_offset_ui", "test"), -0.031, 1e-12, "offset sign");
});

check::Register unused("an infinite figure fails only where it is used", [] {
    auto read = parse("vref_margin_mv = inf\nmodel_eye_height_mv = nan\neye_height_mv = 400\n");
    check::near(tayra::figure(read, "eye_height_mv", "test"), 400, 1e-12, "used figure");
    check::throws<FigureError>([&] { tayra::figure(read, "model_eye_height_mv", "test"); }, "nan used");
});

check::Register missing("a missing figure fails", [] {
    auto read = parse("eye_width_ui = 0.8\n");
    check::throws<FigureError>([&] { tayra::figure(read, "eye_height_mv", "test"); }, "missing");
    check::throws<FigureError>([] { parse(""); }, "empty file");
});

check::Register garbled("a garbled line fails", [] {
    check::throws<FigureError>([] { parse("eye_height_mv = 51x\n"); }, "bad number");
    check::throws<FigureError>([] { parse("eye_height_mv 512\n"); }, "no equals");
    check::throws<FigureError>([] { parse("eye_height_mv = 512 mV\n"); }, "trailing unit");
});

}

int main()
{
    return check::run_all();
}
