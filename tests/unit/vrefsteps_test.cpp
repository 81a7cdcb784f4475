#include "../../tools/vrefsteps/taps.hpp"
#include "check.hpp"

#include <functional>
#include <sstream>

using tayra::TapError;

namespace {

struct Run {
    int status;
    std::string out;
    std::string err;
};

Run report(const std::string &text)
{
    std::ostringstream out, err;
    int status = tayra::report_text(text, "table", out, err);
    return {status, out.str(), err.str()};
}

std::string row(double code, double vref, double vddq)
{
    std::ostringstream line;
    line.precision(12);
    line << " " << code << " " << vref << " " << vddq << "\n";
    return line.str();
}

// exact 0.565 % steps from 54.8 % of vddq
double ladder(int code, double vddq) { return vddq * (0.548 + 0.00565 * code); }

std::string table(const std::function<double(int)> &vref, double vddq = 1.8, int count = 64)
{
    std::string text = " code vref vddq\n";
    for (int code = 0; code < count; ++code)
        text += row(code, vref(code), vddq);
    return text;
}

// steps of 10 mV with the first and last one given
std::string uneven(double first_mv, double last_mv)
{
    return table([=](int code) {
        if (code == 0)
            return 1.0;
        double v = 1.0 + 1e-3 * first_mv + 1e-2 * (code - 1);
        if (code == 63)
            v += 1e-3 * (last_mv - 10);
        return v;
    });
}

void fails(const std::string &text, const std::string &what)
{
    Run run = report(text);
    check::that(run.status != 0, what + ": exit status");
    check::that(run.out.empty(), what + ": printed a figure");
    check::that(!run.err.empty(), what + ": no message");
    check::that(run.err.find('=') == std::string::npos, what + ": message reads as a figure");
}

}

TEST(exact_ladder_at_1v8)
{
    auto taps = tayra::parse_taps(table([](int code) { return ladder(code, 1.8); }), "table");
    auto figures = tayra::ladder_figures(taps);
    check::that(figures.codes == 64, "64 codes");
    check::near(figures.low_pct, 54.8, 1e-9, "low_pct");
    check::near(figures.high_pct, 90.395, 1e-9, "high_pct");
    check::near(figures.step_max_mv, 10.17, 1e-9, "step_max_mv");
    check::near(figures.step_min_mv, 10.17, 1e-9, "step_min_mv");
}

TEST(exact_ladder_at_1v71_from_file)
{
    std::ostringstream out, err;
    check::that(tayra::report_file("tests/cases/vref_taps_ladder.dat", out, err) == 0, "exit status");
    check::that(out.str() == "codes = 64\nlow_pct = 54.8000\nhigh_pct = 90.3950\n"
                             "step_max_mv = 9.6615\nstep_min_mv = 9.6615\n",
                "printed figures: " + out.str());
}

TEST(rows_in_any_order)
{
    std::string text = " vddq code vref\n";
    for (int code = 63; code >= 0; --code) {
        std::ostringstream line;
        line.precision(12);
        line << 1.8 << " " << code << " " << ladder(code, 1.8) << "\n";
        text += line.str();
    }
    auto figures = tayra::ladder_figures(tayra::parse_taps(text, "table"));
    check::near(figures.low_pct, 54.8, 1e-9, "low_pct from code 0");
    check::near(figures.high_pct, 90.395, 1e-9, "high_pct from code 63");
    check::near(figures.step_min_mv, 10.17, 1e-9, "step_min_mv");
}

TEST(non_monotonic_step_is_negative)
{
    auto text = table([](int code) {
        if (code == 30)
            code = 31;
        else if (code == 31)
            code = 30;
        return ladder(code, 1.8);
    });
    auto figures = tayra::ladder_figures(tayra::parse_taps(text, "table"));
    check::near(figures.step_min_mv, -10.17, 1e-9, "step_min_mv");
    check::near(figures.step_max_mv, 20.34, 1e-9, "step_max_mv");
}

TEST(unequal_steps_first_and_last)
{
    auto large_first = tayra::ladder_figures(tayra::parse_taps(uneven(12, 8), "table"));
    check::near(large_first.step_max_mv, 12, 1e-9, "large first: step_max_mv");
    check::near(large_first.step_min_mv, 8, 1e-9, "large first: step_min_mv");

    auto large_last = tayra::ladder_figures(tayra::parse_taps(uneven(8, 12), "table"));
    check::near(large_last.step_max_mv, 12, 1e-9, "large last: step_max_mv");
    check::near(large_last.step_min_mv, 8, 1e-9, "large last: step_min_mv");
}

TEST(incomplete_tables_fail)
{
    auto exact = [](int code) { return ladder(code, 1.8); };
    fails(table(exact, 1.8, 63), "63 codes");
    fails(" code vref vddq\n", "header alone");

    std::string repeated = table(exact, 1.8, 63) + row(5, ladder(5, 1.8), 1.8);
    fails(repeated, "code 5 twice");

    std::string gap = " code vref vddq\n";
    for (int code = 0; code < 64; ++code) {
        if (code != 40)
            gap += row(code, exact(code), 1.8);
    }
    fails(gap, "code 40 missing");
    fails(table(exact, 1.8, 63) + row(64, 1.7, 1.8), "code 64 in place of 63");
}

TEST(garbled_tables_fail)
{
    auto exact = [](int code) { return ladder(code, 1.8); };
    std::string good = table(exact);
    auto with_row = [&](const std::string &line) { return good.substr(0, good.rfind(" 63 ")) + line; };

    fails("", "empty file");
    fails(" code vref\n 0 1\n", "no vddq column");
    fails(" code vref vddq vref\n", "vref twice");
    fails(" code vref vddq x=1 x=1\n", "figure-like column twice");
    fails(with_row(" 63 nan 1.8\n"), "nan");
    fails(with_row(" 63 1.6271x 1.8\n"), "trailing junk");
    fails(with_row(" 63 1.6271\n"), "short row");
    fails(with_row(" 63 1.6271 1.8 0\n"), "long row");
    fails(with_row(" 62.5 1.6271 1.8\n"), "fractional code");
    fails(with_row(" 63 1.6271 0\n"), "zero vddq");
    fails(with_row(" 63 vref=1.6 1.8\n"), "figure-like field");

    std::ostringstream out, err;
    check::that(tayra::report_file("tests/cases/no_such_file.dat", out, err) != 0, "missing file: exit status");
    check::that(out.str().empty(), "missing file: printed a figure");
    check::throws<TapError>([] { tayra::read_taps("tests/cases/no_such_file.dat"); }, "missing file");
}

TEST(nearest_code_of_a_level)
{
    auto taps = tayra::parse_taps(table([](int code) { return ladder(code, 1.8); }), "table");
    double tap20 = ladder(20, 1.8);
    check::that(tayra::nearest_code(taps, tap20 + 3e-3) == 20, "3 mV above code 20");
    check::that(tayra::nearest_code(taps, tap20 - 3e-3) == 20, "3 mV below code 20");
    check::that(tayra::nearest_code(taps, tap20 + 7e-3) == 21, "7 mV above code 20");
    check::that(tayra::nearest_code(taps, tap20 - 7e-3) == 19, "7 mV below code 20");
    check::that(tayra::nearest_code(taps, 0.0) == 0, "below the lowest tap");
    check::that(tayra::nearest_code(taps, 1.8) == 63, "above the highest tap");
    check::that(tayra::nearest_code(taps, 0.755 * 1.8) == 37, "far-pad mid level");

    auto quarters = tayra::parse_taps(table([](int code) { return 0.25 * code; }), "table");
    check::that(tayra::nearest_code(quarters, 0.125) == 0, "tie goes to the lower code");
    check::that(tayra::nearest_code(quarters, 0.375) == 1, "tie goes to the lower code, higher up");
}

TEST(nearest_code_is_printed_last)
{
    std::ostringstream out, err;
    auto text = table([](int code) { return ladder(code, 1.8); });
    check::that(tayra::report_text(text, "table", out, err, 1.359) == 0, "exit status");
    check::that(out.str().find("step_min_mv = 10.1700\nnearest_code = 37\n") != std::string::npos,
                "printed figures: " + out.str());

    std::ostringstream plain;
    tayra::report_text(text, "table", plain, err);
    check::that(plain.str().find("nearest_code") == std::string::npos, "nearest_code only on request");
}

TEST(arguments)
{
    auto plain = tayra::parse_arguments({}, "run");
    check::that(plain.table == "run/vref.dat", "default table in the run folder");
    check::that(!plain.nearest, "no level by default");

    auto lane = tayra::parse_arguments({"taps/vref.dat", "--nearest", "1.3625"}, "run");
    check::that(lane.table == "taps/vref.dat", "table taken as given");
    check::near(lane.nearest.value_or(0), 1.3625, 1e-12, "level");
    auto before = tayra::parse_arguments({"--nearest", "1.359", "taps/vref.dat"}, nullptr);
    check::that(before.table == "taps/vref.dat", "level before the table");

    using Words = std::vector<std::string>;
    check::throws<TapError>([] { tayra::parse_arguments(Words{}, nullptr); }, "no table and no run folder");
    check::throws<TapError>([] { tayra::parse_arguments(Words{"t.dat", "--nearest"}, "run"); }, "no level");
    check::throws<TapError>([] { tayra::parse_arguments(Words{"--nearest", "1.3x"}, "run"); }, "garbled level");
    check::throws<TapError>([] { tayra::parse_arguments(Words{"--nearest", "nan"}, "run"); }, "nan level");
    check::throws<TapError>([] { tayra::parse_arguments(Words{"a.dat", "b.dat"}, "run"); }, "two tables");
    check::throws<TapError>([] { tayra::parse_arguments(Words{"--near", "1.3"}, "run"); }, "unknown option");
}

int main() { return check::run_all(); }
