#include "legtable.hpp"
#include "../common/text.hpp"

#include <cstdio>
#include <string>

using namespace tayra;

int main(int argc, char **argv)
{
    std::string folder;
    if (!folder_argument(argc, argv, folder)) {
        std::fprintf(stderr, "usage: legtable [RUN_FOLDER], or set SIGNOFF_DIR\n");
        return 2;
    }

    try {
        LegTable table = read_leg_table(folder + "/leg_table.dat");
        LegPick pu = pick_stronger(table.pu_ohm, leg_target_ohm);
        LegPick pd = pick_weaker(table.pd_ohm, leg_target_ohm);

        // the deck measured the seven-leg driver at its own picks, which must be these
        DriverCodes used = read_driver_codes(folder + "/drv_codes.dat");
        if (used.pu_code != pu.code || used.pd_code != pd.code)
            throw LegTableError("the deck drove the seven-leg driver at other codes than the table gives");

        double pu_step = step_pct(table.pu_ohm);
        double pd_step = step_pct(table.pd_ohm);
        double pu_span = span(table.pu_ohm);
        double pd_span = span(table.pd_ohm);

        std::printf("pu_code = %d\n", pu.code);
        std::printf("pd_code = %d\n", pd.code);
        std::printf("pu_spare_low = %d\n", pu.spare_low);
        std::printf("pu_spare_high = %d\n", pu.spare_high);
        std::printf("pd_spare_low = %d\n", pd.spare_low);
        std::printf("pd_spare_high = %d\n", pd.spare_high);
        std::printf("pu_step_pct = %.4f\n", pu_step);
        std::printf("pd_step_pct = %.4f\n", pd_step);
        std::printf("pu_span = %.4f\n", pu_span);
        std::printf("pd_span = %.4f\n", pd_span);
        std::printf("pu_ohm_leg = %.3f\n", pu.ohm);
        std::printf("pd_ohm_leg = %.3f\n", pd.ohm);
    } catch (const LegTableError &error) {
        std::fprintf(stderr, "legtable: %s\n", error.what());
        return 1;
    }
    return 0;
}
