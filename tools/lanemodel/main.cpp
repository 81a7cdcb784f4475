#include "agreement.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

namespace {

const char *usage = "usage: lanemodel LANE_FIGURES MODEL_FIGURES\n"
                    "  LANE_FIGURES from lanemeas, MODEL_FIGURES from tayra_model on the same sent bits\n";

tayra::Figures load(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw tayra::FigureError("cannot open " + path);
    return tayra::read_figures(in, path);
}

}

int main(int argc, char **argv)
{
    if (argc == 2 && std::string(argv[1]) == "--help") {
        std::fputs(usage, stdout);
        return 0;
    }
    if (argc != 3) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        tayra::Figures lane = load(argv[1]);
        tayra::Figures model = load(argv[2]);
        double lane_mv = tayra::figure(lane, "eye_height_mv", argv[1]);
        double model_mv = tayra::figure(model, "model_eye_height_mv", argv[2]);
        double model_offset = tayra::figure(model, "model_sample_offset_ui", argv[2]);
        tayra::figure(lane, "sample_offset_ui", argv[1]);
        double model_even = tayra::figure(model, "model_sample_offset_even_ui", argv[2]);
        double model_odd = tayra::figure(model, "model_sample_offset_odd_ui", argv[2]);
        double lane_even = tayra::figure(lane, "sample_offset_even_ui", argv[1]);
        double lane_odd = tayra::figure(lane, "sample_offset_odd_ui", argv[1]);
        double offset_error = tayra::sample_offset_error_ui(model_even, model_odd, lane_even, lane_odd);
        std::printf("eye_height_error_pct = %.2f\n", tayra::eye_height_error_pct(model_mv, lane_mv));
        std::printf("model_eye_height_mv = %.1f\n", model_mv);
        std::printf("model_sample_offset_ui = %.4f\n", model_offset);
        std::printf("sample_offset_error_ui = %.4f\n", offset_error);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "lanemodel: %s\n", error.what());
        return 1;
    }
    return 0;
}
