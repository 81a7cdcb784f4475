#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace tayra {

struct ZqTableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int zq_codes = 64;

// zq_cal's decision at each code, 1 where the leg under calibration reads weak
struct ZqTable {
    std::vector<int> pu_cmp;
    std::vector<int> pd_cmp;
    std::vector<int> pu_open_cmp;
};

ZqTable parse_zq_table(const std::string &text, const std::string &origin);
ZqTable read_zq_table(const std::string &path);

// the codes that the deck picked and used for its pull-down phase
struct ZqCodes {
    int pu_code = -1;
    int pd_code = -1;
};

ZqCodes parse_zq_codes(const std::string &text, const std::string &origin);
ZqCodes read_zq_codes(const std::string &path);

// pull-up: the first code that reads strong after one that reads weak, -1 if there is none
int pick_pull_up(const std::vector<int> &cmp);
// pull-down: the last code that reads weak before one that reads strong, -1 if there is none
int pick_pull_down(const std::vector<int> &cmp);
// decisions that differ from the one at the code below
int sign_changes(const std::vector<int> &cmp);

}
