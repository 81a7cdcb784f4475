#include "check.hpp"
#include "corner.hpp"

#include <regex>

using namespace tayra::model;

static std::string sci(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

TEST(columns_found_by_name)
{
    Table table = Table::parse(" code  vref   vddq\n 0 0.9 1.8\n 1 1.0e0 1.8\n", "text");
    check::that(table.rows() == 2, "two rows");
    check::near(table.column("vref")[1], 1.0, 1e-12, "vref of code 1");
    check::near(table.column("vddq")[0], 1.8, 1e-12, "vddq of code 0");
    check::that(!table.has("pu_ohm"), "no pu_ohm");
}

TEST(missing_column_fails)
{
    Table table = Table::parse("code vref\n0 1\n", "text");
    check::throws<ModelError>([&] { table.column("vddq"); }, "missing column");
}

TEST(garbled_tables_fail)
{
    const char *bad[] = {
        "",
        "\n  \n",
        "code vref\n",
        "code vref\n0 1\n1\n",
        "code vref\n0 1 2\n",
        "code vref\n0 1.2x\n",
        "code vref\n0 nan\n",
        "code vref\n0 --1\n",
        "code code\n0 1\n",
    };
    for (const char *text : bad)
        check::throws<ModelError>([&] { Table::parse(text, "text"); }, std::string("garbled table: ") + text);
}

TEST(figures_read_and_fail)
{
    Figures figures = Figures::parse("# note\nfar_one_v = 1.8\n  aperture_ps=  21.5 \n", "text");
    check::near(figures.get("aperture_ps"), 21.5, 1e-12, "aperture_ps");
    check::near(figures.get("far_one_v"), 1.8, 1e-12, "far_one_v");
    check::throws<ModelError>([&] { figures.get("far_zero_v"); }, "missing figure");
    check::throws<ModelError>([&] { Figures::parse("a = 1x\n", "text"); }, "garbled value");
    check::throws<ModelError>([&] { Figures::parse("a = \n", "text"); }, "empty value");
    check::throws<ModelError>([&] { Figures::parse("a b = 1\n", "text"); }, "two names");
    check::throws<ModelError>([&] { Figures::parse("a = 1\na = 2\n", "text"); }, "repeated figure");
}

TEST(good_corner_loads)
{
    Corner corner = Corner::load(fixture::good_folder);
    check::near(corner.vdd, 1.8, 1e-9, "vdd from vddq");
    check::near(corner.pu_ohm[32], 240.0, 1e-6, "pull-up leg at code 32");
    check::that(corner.zq_pu_code == 32 && corner.zq_pd_code == 28, "zq codes");
    check::that(corner.duty_polarity == 1, "comparator polarity");
    check::near(corner.pulse_step_ps, 5.0, 1e-9, "pulse step");
    check::near(corner.data_delay_ps, 180, 1e-9, "data delay");
    check::near(corner.clock_delay_ps, 185, 1e-9, "clock delay");
}

TEST(swapped_duty_comparator_is_inverted)
{
    std::string table = fixture::contents(std::string(fixture::good_folder) + "/duty.dat");
    std::string swapped;
    std::istringstream lines(table);
    std::string line;
    std::getline(lines, line);
    swapped = line + "\n";
    while (std::getline(lines, line)) {
        std::istringstream row(line);
        double code, error, hi;
        row >> code >> error >> hi;
        swapped += std::to_string(code) + " " + std::to_string(error) + " " + std::to_string(1 - hi) + "\n";
    }
    Corner corner = Corner::load(fixture::altered("swapped_duty", "duty.dat", &swapped));
    check::that(corner.duty_polarity == -1, "polarity of a swapped comparator");
    check::that(!duty_decision(corner, 0.1), "swapped comparator reads a long clk_e as short");
}

TEST(inconsistent_duty_table_fails)
{
    std::string mixed = " code duty_error_ui duty_hi\n";
    for (int code = 0; code < 64; code += 8)
        mixed += std::to_string(code) + " " + std::to_string(-0.008 * (code - 30)) + " " + (code < 16 ? "0" : "1") + "\n";
    check::throws<ModelError>([&] { Corner::load(fixture::altered("mixed_duty", "duty.dat", &mixed)); }, "mixed duty_hi");
}

TEST(missing_or_short_tables_fail)
{
    for (const char *file : {"leg_table.dat", "vref.dat", "zq.dat", "duty.dat", "pulse.dat", "slicer.dat", "figures.txt"})
        check::throws<ModelError>([&] { Corner::load(fixture::altered("missing", file, nullptr)); }, std::string("missing ") + file);

    std::string legs = fixture::contents(std::string(fixture::good_folder) + "/leg_table.dat");
    legs = legs.substr(0, legs.rfind('\n', legs.size() - 2) + 1);
    check::throws<ModelError>([&] { Corner::load(fixture::altered("short_legs", "leg_table.dat", &legs)); }, "63 leg rows");

    std::string figures = std::regex_replace(fixture::contents(std::string(fixture::good_folder) + "/figures.txt"),
                                             std::regex("aperture_ps = 20\n"), "");
    check::throws<ModelError>([&] { Corner::load(fixture::altered("no_aperture", "figures.txt", &figures)); }, "no aperture_ps");

    std::string zq = std::regex_replace(fixture::contents(std::string(fixture::good_folder) + "/zq.dat"),
                                        std::regex("pu_open_cmp"), "pu_opencmp");
    check::throws<ModelError>([&] { Corner::load(fixture::altered("renamed_zq", "zq.dat", &zq)); }, "renamed zq column");

    std::string half = " code pu_cmp pd_cmp pu_open_cmp\n";
    for (int code = 0; code < 64; ++code)
        half += std::to_string(code) + (code == 5 ? " 0.5 1 0\n" : " 1 1 0\n");
    check::throws<ModelError>([&] { Corner::load(fixture::altered("half_zq", "zq.dat", &half)); }, "decision of 0.5");

    std::string pulse = " time victim crosstalk strobe\n";
    for (int i = 0; i <= 3000; ++i)
        pulse += sci(i * 5e-12 + (i >= 7 ? 0.5e-12 : 0.0)) + " 0 0 0\n";
    check::throws<ModelError>([&] { Corner::load(fixture::altered("uneven_pulse", "pulse.dat", &pulse)); }, "uneven step");

    std::string steady = " time victim crosstalk strobe\n";
    for (int i = 0; i <= 3000; ++i)
        steady += sci(i * 5e-12) + (i > 100 && i < 225 ? " -0.8 0 -0.8\n" : " 0 0 0\n");
    Corner rewritten = Corner::load(fixture::altered("steady_pulse", "pulse.dat", &steady));
    check::near(rewritten.victim[150], -0.8, 1e-12, "rewritten pulse loads");

    std::string short_pulse = " time victim crosstalk strobe\n";
    for (int i = 0; i <= 2000; ++i)
        short_pulse += sci(i * 5e-12) + " 0 0 0\n";
    check::throws<ModelError>([&] { Corner::load(fixture::altered("short_pulse", "pulse.dat", &short_pulse)); }, "pulse under 24 UI");
}

TEST(signoff_tables_at_tt_read)
{
    // written by benches/leg_table.sp and benches/vref.sp (signoff sim, tt)
    Table legs = Table::read("tests/cases/model/tt_signoff/leg_table.dat");
    check::that(legs.rows() == 64, "64 leg rows");
    const auto &pu = legs.column("pu_ohm");
    check::that(pu[0] > 300 && pu[63] < 200 && pu[0] > pu[63], "pull-up leg falls with code");
    check::that(legs.column("pd_ohm")[0] > legs.column("pd_ohm")[63], "pull-down leg falls with code");

    Table taps = Table::read("tests/cases/model/tt_signoff/vref.dat");
    check::that(taps.rows() == 64, "64 taps");
    double vdd = taps.column("vddq")[0];
    check::near(taps.column("vref")[0] / vdd, 0.548, 0.002, "first tap at 54.8 %");
    check::near(taps.column("vref")[63] / vdd, 0.904, 0.002, "last tap at 90.4 %");
}

int main()
{
    return check::run_all();
}
