#include "zqtable.hpp"
#include "../common/text.hpp"

#include <cstdio>
#include <string>

using namespace tayra;

int main(int argc, char **argv)
{
    std::string folder;
    if (!folder_argument(argc, argv, folder)) {
        std::fprintf(stderr, "usage: zqtable [RUN_FOLDER], or set SIGNOFF_DIR\n");
        return 2;
    }

    try {
        ZqTable table = read_zq_table(folder + "/zq.dat");
        ZqCodes used = read_zq_codes(folder + "/zq_codes.dat");
        int pu_code = pick_pull_up(table.pu_cmp);
        int pd_code = pick_pull_down(table.pd_cmp);

        // the deck ran its pull-down phase at its own pull-up pick, which must be this one
        if (used.pu_code != pu_code || used.pd_code != pd_code)
            throw ZqTableError("the deck picked other codes than its table gives");

        std::printf("zq_pu_changes = %d\n", sign_changes(table.pu_cmp));
        std::printf("zq_pd_changes = %d\n", sign_changes(table.pd_cmp));
        std::printf("zq_open_changes = %d\n", sign_changes(table.pu_open_cmp));
        std::printf("zq_pu_spare_low = %d\n", pu_code < 0 ? 0 : pu_code);
        std::printf("zq_pu_spare_high = %d\n", pu_code < 0 ? 0 : zq_codes - 1 - pu_code);
        std::printf("zq_pd_spare_low = %d\n", pd_code < 0 ? 0 : pd_code);
        std::printf("zq_pd_spare_high = %d\n", pd_code < 0 ? 0 : zq_codes - 1 - pd_code);
    } catch (const ZqTableError &error) {
        std::fprintf(stderr, "zqtable: %s\n", error.what());
        return 1;
    }
    return 0;
}
