#include "measure.hpp"

#include <cstdio>
#include <cstdlib>
#include <string>

using namespace tayra;

namespace {

std::string data_file(int argc, char **argv, const char *name)
{
    if (argc > 2)
        return argv[2];
    const char *folder = std::getenv("SIGNOFF_DIR");
    if (!folder)
        throw MeasureError("no data file given and SIGNOFF_DIR unset");
    return std::string(folder) + "/" + name;
}

}

int main(int argc, char **argv)
{
    std::string what = argc > 1 ? argv[1] : "";
    try {
        if (what == "ser8") {
            auto waves = Waves::read(data_file(argc, argv, "ser8.dat"));
            auto r = check_serialiser(waves, 3);
            std::printf("ser8_bits = %d\n", r.bits);
            std::printf("ser8_errors = %d\n", r.errors);
            std::printf("ser8_glitches = %d\n", r.glitches);
            std::printf("ser8_clk_to_out_ps = %.1f\n", r.clock_to_out_worst * 1e12);
            std::printf("ser8_clk_to_out_median_ps = %.1f\n", r.clock_to_out_median * 1e12);
            std::printf("ser8_latency_ps = %.1f\n", r.latency * 1e12);
            return 0;
        }
        if (what == "predrv") {
            auto waves = Waves::read(data_file(argc, argv, "predrv.dat"));
            auto r = check_predriver(waves);
            std::printf("predrv_levels = %d\n", r.levels_checked);
            std::printf("predrv_level_errors = %d\n", r.level_errors);
            std::printf("predrv_drive_edges = %d\n", r.drive_edges);
            std::printf("predrv_delay_ps = %.1f\n", r.delay_worst * 1e12);
            std::printf("predrv_overlap_ps = %.1f\n", r.overlap_worst * 1e12);
            std::printf("predrv_gap_ps = %.1f\n", r.gap_min * 1e12);
            std::printf("predrv_mode_changes = %d\n", r.mode_changes);
            std::printf("predrv_mode_delay_ps = %.1f\n", r.mode_delay_worst * 1e12);
            std::printf("predrv_mode_delay_min_ps = %.1f\n", r.mode_delay_min * 1e12);
            std::printf("predrv_mode_cut_ps = %.1f\n", r.mode_cut_worst * 1e12);
            std::printf("predrv_energy_pj_per_bit = %.3f\n", r.energy_per_bit * 1e12);
            std::printf("predrv_reset_checks = %d\n", r.reset_checks);
            std::printf("predrv_reset_errors = %d\n", r.reset_errors);
            return 0;
        }
        std::fprintf(stderr, "usage: tx_measure ser8|predrv [FILE]\n");
        return 2;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "tx_measure: %s\n", error.what());
        return 1;
    }
}
