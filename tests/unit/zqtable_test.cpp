#include "../../tools/zqtable/zqtable.hpp"
#include "check.hpp"

#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace tayra;

// weak (1) below the code where the leg first reads strong, strong (0) from there on
static std::vector<int> step_at(int first_strong)
{
    std::vector<int> cmp;
    for (int code = 0; code < zq_codes; ++code)
        cmp.push_back(code < first_strong ? 1 : 0);
    return cmp;
}

static std::vector<int> inverted(std::vector<int> cmp)
{
    for (int &decision : cmp)
        decision = 1 - decision;
    return cmp;
}

static std::string text_of(const std::vector<int> &pu, const std::vector<int> &pd, const std::vector<int> &open,
                           bool descending)
{
    std::ostringstream out;
    out << " code pu_cmp pd_cmp pu_open_cmp\n";
    for (int row = 0; row < zq_codes; ++row) {
        int code = descending ? zq_codes - 1 - row : row;
        out << " " << code << ".0 " << pu[code] << " " << pd[code] << " " << open[code] << "\n";
    }
    return out.str();
}

static check::Run run_tool(const std::string &folder)
{
    return check::run("build/bin/zqtable " + folder + " 2>/dev/null");
}

TEST(end_code_rule_on_a_clean_step)
{
    auto cmp = step_at(28);
    check::that(pick_pull_up(cmp) == 28, "pull-up keeps the first code that reads strong");
    check::that(pick_pull_down(cmp) == 27, "pull-down keeps the last code that reads weak");
    check::that(sign_changes(cmp) == 1, "one sign change");
}

TEST(steps_at_both_ends)
{
    check::that(pick_pull_up(step_at(1)) == 1 && pick_pull_down(step_at(1)) == 0, "step after code 0");
    check::that(pick_pull_up(step_at(63)) == 63 && pick_pull_down(step_at(63)) == 62, "step before code 63");
}

TEST(swapped_sense_finds_no_code)
{
    auto cmp = inverted(step_at(28));
    check::that(pick_pull_up(cmp) == -1, "a pull-up that reads strong below and weak above has no end code");
    check::that(pick_pull_down(cmp) == -1, "likewise the pull-down");
    check::that(sign_changes(cmp) == 1, "still one sign change");
}

TEST(constant_tables_find_no_code)
{
    std::vector<int> strong(zq_codes, 0);
    std::vector<int> weak(zq_codes, 1);
    check::that(pick_pull_up(strong) == -1 && pick_pull_down(strong) == -1, "open rzq reads strong at every code");
    check::that(pick_pull_up(weak) == -1 && pick_pull_down(weak) == -1, "every code weak");
    check::that(sign_changes(strong) == 0 && sign_changes(weak) == 0, "no sign change");
}

TEST(dither_takes_the_first_step_and_counts_every_change)
{
    auto cmp = step_at(30);
    cmp[28] = 0;
    check::that(pick_pull_up(cmp) == 28, "first code that reads strong after a weak one");
    check::that(pick_pull_down(cmp) == 27, "last weak code before the first strong one");
    check::that(sign_changes(cmp) == 3, "three sign changes");
}

TEST(row_order_does_not_matter)
{
    auto pu = step_at(44);
    auto pd = step_at(55);
    std::vector<int> open(zq_codes, 0);
    for (bool descending : {false, true}) {
        auto table = parse_zq_table(text_of(pu, pd, open, descending), "text");
        check::that(pick_pull_up(table.pu_cmp) == 44, "pull-up column lands on its codes");
        check::that(pick_pull_down(table.pd_cmp) == 54, "pull-down column lands on its codes");
        check::that(sign_changes(table.pu_open_cmp) == 0, "open column");
    }
}

TEST(columns_found_by_name)
{
    std::ostringstream out;
    out << " code pu_open_cmp pd_cmp pu_cmp\n";
    for (int code = 0; code < zq_codes; ++code)
        out << " " << code << " 0 " << (code < 20 ? 1 : 0) << " " << (code < 40 ? 1 : 0) << "\n";
    auto table = parse_zq_table(out.str(), "text");
    check::that(pick_pull_up(table.pu_cmp) == 40, "pull-up from its own column");
    check::that(pick_pull_down(table.pd_cmp) == 19, "pull-down from its own column");
}

TEST(rejects_garbled_tables)
{
    auto cmp = step_at(28);
    std::vector<int> open(zq_codes, 0);
    std::string good = text_of(cmp, cmp, open, false);
    parse_zq_table(good, "good");
    std::string body = good.substr(good.find('\n') + 1);
    check::throws<ZqTableError>([] { parse_zq_table("", "t"); }, "empty");
    check::throws<ZqTableError>([&] { parse_zq_table(" code pu_cmp pd_cmp\n" + body, "t"); }, "missing column");
    check::throws<ZqTableError>([&] { parse_zq_table(good.substr(0, good.rfind(" 63.0 ")), "t"); }, "code 63 missing");
    check::throws<ZqTableError>([&] { parse_zq_table(good + " 5 1 1 0\n", "t"); }, "code twice");
    check::throws<ZqTableError>([&] { parse_zq_table(good + " 64 1 1 0\n", "t"); }, "code past 63");
    check::throws<ZqTableError>([] { parse_zq_table(" code pu_cmp pd_cmp pu_open_cmp\n 0 1 1\n", "t"); }, "short row");
    check::throws<ZqTableError>([] { parse_zq_table(" code pu_cmp pd_cmp pu_open_cmp\n 0 0.5 1 0\n", "t"); }, "half a decision");
    check::throws<ZqTableError>([] { parse_zq_table(" code pu_cmp pd_cmp pu_open_cmp\n 0 2 1 0\n", "t"); }, "decision of 2");
    check::throws<ZqTableError>([] { parse_zq_table(" code pu_cmp pd_cmp pu_open_cmp\n 0 nan 1 0\n", "t"); }, "nan");
    check::throws<ZqTableError>([] { parse_zq_table(" code pu_cmp pd_cmp pu_open_cmp\n 0 1x 1 0\n", "t"); }, "trailing junk");
    check::throws<ZqTableError>([] { read_zq_table("tests/cases/zqtable/no_table/zq.dat"); }, "missing file");
    check::throws<ZqTableError>([] { pick_pull_up(std::vector<int>(63, 1)); }, "short decision list");
}

TEST(deck_codes)
{
    auto codes = parse_zq_codes(" row pu_code pd_code\n 0 44 54\n", "t");
    check::that(codes.pu_code == 44 && codes.pd_code == 54, "codes read back");
    auto none = parse_zq_codes(" row pu_code pd_code\n 0 -1 -1\n", "t");
    check::that(none.pu_code == -1 && none.pd_code == -1, "a phase without an end code");
    check::throws<ZqTableError>([] { parse_zq_codes(" row pu_code pd_code\n", "t"); }, "no row");
    check::throws<ZqTableError>([] { parse_zq_codes(" row pu_code pd_code\n 0 44 54\n 0 44 54\n", "t"); }, "two rows");
    check::throws<ZqTableError>([] { parse_zq_codes(" row pu_code pd_code\n 0 64 54\n", "t"); }, "code past 63");
    check::throws<ZqTableError>([] { parse_zq_codes(" row pu_code\n 0 44\n", "t"); }, "missing column");
}

TEST(tool_prints_figures_from_a_run_folder)
{
    auto run = run_tool("tests/cases/zqtable/good");
    check::that(run.status == 0, "exit status 0");
    check::that(run.output.find("zq_pu_changes = 1\n") != std::string::npos, "pull-up changes");
    check::that(run.output.find("zq_open_changes = 0\n") != std::string::npos, "open changes");
    check::that(run.output.find("zq_pu_spare_high = 35\n") != std::string::npos, "pull-up spare codes");
    check::that(run.output.find("zq_pd_spare_low = 26\n") != std::string::npos, "pull-down spare codes");
}

TEST(tool_fails_without_figures)
{
    for (const char *folder : {"tests/cases/zqtable/garbled", "tests/cases/zqtable/no_table",
                               "tests/cases/zqtable/other_codes", "tests/cases/zqtable/no_such_folder"}) {
        auto run = run_tool(folder);
        check::that(run.status != 0, std::string(folder) + ": non-zero exit");
        check::that(run.output.find('=') == std::string::npos, std::string(folder) + ": no figure printed");
    }
}

int main() { return check::run_all(); }
