#pragma once

#include "tayra_model.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

namespace fixture {

using namespace tayra::model;

// a corner whose pulses are rectangles, so eye heights and delays have exact answers
inline Corner rectangles(double depth = 0.8, double crosstalk = 0.0, double start_ps = 400.0)
{
    Corner corner;
    corner.vdd = 1.8;
    for (int code = 0; code < codes; ++code) {
        corner.pu_ohm.push_back(240.0 * 1.4 / (1 + code * 0.0125));
        corner.pd_ohm.push_back(0.97 * 240.0 * 1.4 / (1 + code * 0.0125));
        corner.vref.push_back(1.8 * (0.548 + 0.00565 * code));
        corner.zq_pu_cmp.push_back(corner.pu_ohm.back() > 240.0001 ? 1 : 0);
        corner.zq_pu_open_cmp.push_back(0);
    }
    corner.zq_pu_code = 32;
    for (int code = 0; code < codes; ++code)
        corner.zq_pd_cmp.push_back(corner.pd_ohm[code] > corner.pu_ohm[32] ? 1 : 0);
    corner.zq_pd_code = 28;
    corner.duty_code = {0, 10, 20, 25, 30, 35, 40, 50, 63};
    for (double code : corner.duty_code) {
        corner.duty_error_ui.push_back(-0.008 * (code - 30));
        corner.duty_hi.push_back(-0.008 * (code - 30) > 0.002 ? 1 : 0);
    }
    corner.trip_offset_ui = 0.002;
    corner.dqs_balance_code = 30;
    corner.pulse_step_ps = 5.0;
    for (int i = 0; i <= 3000; ++i) {
        double t = i * 5.0;
        bool inside = t >= start_ps && t < start_ps + ui_ps;
        corner.victim.push_back(inside ? -depth : 0.0);
        corner.crosstalk.push_back(inside ? -crosstalk : 0.0);
        corner.strobe.push_back(inside ? -depth : 0.0);
    }
    corner.far_one_v = 1.8;
    corner.far_zero_v = 1.8 - depth;
    corner.data_delay_ps = 180;
    corner.clock_delay_ps = 185;
    corner.aperture_ps = 20;
    corner.preamp_noise_mv = 1.0;
    corner.overdrive_mv = {1, 5, 20, 100};
    corner.clk_to_q_ps = {420, 300, 210, 130};
    return corner;
}

inline const char *good_folder = "tests/cases/model/corner";

// a copy of the good folder under build/, one file replaced or removed
inline std::string altered(const std::string &name, const std::string &file, const std::string *text)
{
    namespace fs = std::filesystem;
    fs::path folder = fs::path("build/model/test_cases") / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    for (const auto &entry : fs::directory_iterator(good_folder))
        fs::copy_file(entry.path(), folder / entry.path().filename());
    if (text)
        std::ofstream(folder / file) << *text;
    else
        fs::remove(folder / file);
    return folder.string();
}

inline std::string contents(const std::string &path)
{
    std::ifstream in(path);
    return std::string(std::istreambuf_iterator<char>(in), {});
}

}
