#include "../../tools/legtable/legtable.hpp"
#include "check.hpp"

#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace tayra;

// 51 main units plus one unit a code, scaled so that code 25 is exactly 240 ohm
static std::vector<double> falling_table(double scale = 1.0)
{
    std::vector<double> ohm;
    for (int code = 0; code < leg_codes; ++code)
        ohm.push_back(scale * 240.0 * 76.0 / (51.0 + code));
    return ohm;
}

static std::vector<double> rising_table(double scale = 1.0)
{
    auto ohm = falling_table(scale);
    return std::vector<double>(ohm.rbegin(), ohm.rend());
}

static std::string text_of(const std::vector<double> &pu, const std::vector<double> &pd, bool descending)
{
    std::ostringstream out;
    out.precision(12);
    out << " code pu_ohm pd_ohm\n";
    for (int row = 0; row < leg_codes; ++row) {
        int code = descending ? leg_codes - 1 - row : row;
        out << " " << code << " " << pu[code] << " " << pd[code] << "\n";
    }
    return out.str();
}

static check::Run run_tool(const std::string &folder)
{
    return check::run("build/bin/legtable " + folder + " 2>/dev/null");
}

TEST(exact_target_on_a_code)
{
    auto ohm = falling_table();
    auto pu = pick_stronger(ohm, 240.0);
    auto pd = pick_weaker(ohm, 240.0);
    check::that(pu.code == 25 && pd.code == 25, "both sides keep the code that is exactly 240 ohm");
    check::near(pu.ohm, 240.0, 1e-9, "resistance at the pick");
    check::that(pu.spare_low == 25 && pu.spare_high == 38, "spare codes below and above");
}

TEST(falling_table_keeps_stronger_pull_up_and_weaker_pull_down)
{
    auto ohm = falling_table(1.004);
    auto pu = pick_stronger(ohm, 240.0);
    auto pd = pick_weaker(ohm, 240.0);
    check::that(pu.code == 26, "pull-up takes the code just below 240 ohm");
    check::that(pd.code == 25, "pull-down takes the code just above 240 ohm");
    check::that(pu.ohm <= 240.0 && pd.ohm >= 240.0, "picks sit on their own sides");
}

TEST(rising_table_keeps_stronger_pull_up_and_weaker_pull_down)
{
    auto ohm = rising_table(1.004);
    auto pu = pick_stronger(ohm, 240.0);
    auto pd = pick_weaker(ohm, 240.0);
    check::that(pu.code == 37, "pull-up takes the code just below 240 ohm");
    check::that(pd.code == 38, "pull-down takes the code just above 240 ohm");
    check::that(pu.spare_low == 37 && pu.spare_high == 26, "spare codes follow the code, not the order");
}

TEST(row_order_does_not_matter)
{
    auto falling = falling_table(1.004);
    auto rising = rising_table(0.996);
    for (bool descending : {false, true}) {
        auto table = parse_leg_table(text_of(falling, rising, descending), "text");
        check::that(pick_stronger(table.pu_ohm, 240.0).code == 26, "pull-up from a falling table");
        check::that(pick_weaker(table.pd_ohm, 240.0).code == 39, "pull-down from a rising table");
        check::near(table.pu_ohm[63], falling[63], 1e-6, "rows land on their codes");
    }
}

TEST(step_and_span_of_a_unit_array)
{
    auto ohm = falling_table();
    check::near(step_pct(ohm), 100.0 / 51.0, 1e-6, "first step is one unit over 51");
    check::near(span(ohm), 114.0 / 51.0, 1e-9, "code 63 over code 0");
    check::near(step_pct(rising_table()), 100.0 / 51.0, 1e-6, "the same step read in the other order");
}

TEST(step_finds_the_worst_code)
{
    auto ohm = falling_table();
    ohm[32] = 1.0 / (1.0 / ohm[31] * 1.04);
    check::near(step_pct(ohm), 4.0, 1e-6, "a 4 percent step at the middle code");
    auto low = falling_table();
    low[1] = 1.0 / (1.0 / low[0] * 1.03);
    check::near(step_pct(low), 3.0, 1e-6, "a 3 percent step at the bottom code");
}

TEST(no_code_on_one_side_fails)
{
    auto weak = falling_table(1.6);
    check::throws<LegTableError>([&] { pick_stronger(weak, 240.0); }, "every leg above 240 ohm");
    check::that(pick_weaker(weak, 240.0).code == 63, "the weak side still exists");
    auto strong = falling_table(0.5);
    check::throws<LegTableError>([&] { pick_weaker(strong, 240.0); }, "every leg below 240 ohm");
}

TEST(rejects_garbled_tables)
{
    auto ohm = falling_table();
    std::string good = text_of(ohm, ohm, false);
    parse_leg_table(good, "good");
    check::throws<LegTableError>([] { parse_leg_table("", "t"); }, "empty");
    check::throws<LegTableError>([&] { parse_leg_table(" time pu_ohm pd_ohm\n" + good.substr(good.find('\n') + 1), "t"); }, "wrong header");
    check::throws<LegTableError>([&] { parse_leg_table(good.substr(0, good.rfind(" 63 ")), "t"); }, "code 63 missing");
    check::throws<LegTableError>([&] { parse_leg_table(good + " 5 240 240\n", "t"); }, "code twice");
    check::throws<LegTableError>([&] { parse_leg_table(good + " 64 240 240\n", "t"); }, "code past 63");
    check::throws<LegTableError>([] { parse_leg_table(" code pu_ohm pd_ohm\n 0 240\n", "t"); }, "short row");
    check::throws<LegTableError>([] { parse_leg_table(" code pu_ohm pd_ohm\n 0.5 240 240\n", "t"); }, "fractional code");
    check::throws<LegTableError>([] { parse_leg_table(" code pu_ohm pd_ohm\n 0 nan 240\n", "t"); }, "nan");
    check::throws<LegTableError>([] { parse_leg_table(" code pu_ohm pd_ohm\n 0 240x 240\n", "t"); }, "trailing junk");
    std::string negative = good;
    negative.replace(negative.find(" 0 ") + 3, 1, "-");
    check::throws<LegTableError>([&] { parse_leg_table(negative, "t"); }, "negative resistance");
    check::throws<LegTableError>([] { read_leg_table("tests/cases/legtable/no_table/leg_table.dat"); }, "missing file");
}

TEST(driver_codes)
{
    auto codes = parse_driver_codes(" drv_code pu_code pd_code\n 0 26 23\n", "t");
    check::that(codes.pu_code == 26 && codes.pd_code == 23, "codes read back");
    check::throws<LegTableError>([] { parse_driver_codes(" drv_code pu_code pd_code\n", "t"); }, "no row");
    check::throws<LegTableError>([] { parse_driver_codes(" drv_code pu_code pd_code\n 0 -1 23\n", "t"); }, "deck found no code");
    check::throws<LegTableError>([] { parse_driver_codes(" drv_code pu_code pd_code\n 0 26 23\n 0 26 23\n", "t"); }, "two rows");
}

TEST(tool_prints_figures_from_a_run_folder)
{
    auto run = run_tool("tests/cases/legtable/good");
    check::that(run.status == 0, "exit status 0");
    check::that(run.output.find("pu_code = 26\n") != std::string::npos, "pull-up code");
    check::that(run.output.find("pd_code = 23\n") != std::string::npos, "pull-down code");
    check::that(run.output.find("pd_spare_high = 40\n") != std::string::npos, "spare codes");
}

TEST(tool_fails_without_figures)
{
    for (const char *folder : {"tests/cases/legtable/garbled", "tests/cases/legtable/no_table",
                               "tests/cases/legtable/one_sided", "tests/cases/legtable/other_codes",
                               "tests/cases/legtable/no_such_folder"}) {
        auto run = run_tool(folder);
        check::that(run.status != 0, std::string(folder) + ": non-zero exit");
        check::that(run.output.find('=') == std::string::npos, std::string(folder) + ": no figure printed");
    }
}

int main() { return check::run_all(); }
