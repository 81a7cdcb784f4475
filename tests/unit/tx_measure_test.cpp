#include "../../tools/tx_measure/measure.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <sstream>

using namespace tayra;

namespace {

const double vdd = 1.8;
const double ui = 625e-12;
const double edge = 20e-12;

struct Signal {
    std::string name;
    std::function<double(double)> value;
};

Waves build(const std::vector<Signal> &signals, double stop, double step = 2e-12)
{
    std::ostringstream text;
    text << "time";
    for (const auto &s : signals)
        text << ' ' << s.name;
    text << '\n';
    for (double t = 0; t <= stop; t += step) {
        text << t;
        for (const auto &s : signals)
            text << ' ' << s.value(t);
        text << '\n';
    }
    return Waves::parse(text.str(), "synthetic");
}

// level after a list of steps, each a linear ramp of the given width
double ramp(const std::vector<std::pair<double, bool>> &steps, bool first, double t)
{
    double v = first ? vdd : 0;
    for (const auto &s : steps) {
        double target = s.second ? vdd : 0;
        if (t <= s.first)
            break;
        double share = std::min(1.0, (t - s.first) / edge);
        v = v + (target - v) * share;
    }
    return v;
}

// square wave with rising edges at start + k * period, starting low
double square(double period, double start, double t)
{
    std::vector<std::pair<double, bool>> steps;
    for (double at = start; at < t + period; at += period / 2) {
        steps.push_back({at - edge / 2, std::fmod(at - start + 1e-15, period) < period / 4});
    }
    return ramp(steps, false, t);
}

int bit(int word, int j) { return (word >> j) & 1; }

const double start = 1e-9;
const std::vector<int> words = {0x5a, 0xc3, 0x01, 0xfe, 0x96, 0x3c};

// serialiser output with d0 first, UI k of word w starting 3 UIs after its capture edge
Waves serial_waves(std::function<double(int)> delay, bool reversed = false)
{
    double stop = start + words.size() * 5e-9 + 3e-9;
    std::vector<std::pair<double, bool>> out;
    int count = 0;
    for (std::size_t w = 0; w < words.size(); ++w) {
        for (int j = 0; j < 8; ++j) {
            double boundary = start + w * 5e-9 + (3 + j) * ui;
            int b = bit(words[w], reversed ? 7 - j : j);
            out.push_back({boundary + delay(count++) - edge / 2, b != 0});
        }
    }
    std::vector<Signal> signals = {
        {"v(vser)", [](double) { return vdd; }},
        {"v(clk200)", [](double t) { return square(5e-9, start, t); }},
        {"v(clk800)", [](double t) { return square(1.25e-9, start, t); }},
        {"v(dout)", [out](double t) { return ramp(out, false, t); }},
    };
    for (int j = 0; j < 8; ++j) {
        signals.push_back({"v(d" + std::to_string(j) + ")", [j](double t) {
            std::vector<std::pair<double, bool>> steps;
            for (std::size_t w = 1; w < words.size(); ++w)
                steps.push_back({start + (w - 1) * 5e-9 + 300e-12, bit(words[w], j) != 0});
            return ramp(steps, bit(words[0], j) != 0, t);
        }});
    }
    return build(signals, stop);
}

}

TEST(serialiser_reads_words_in_order)
{
    auto r = check_serialiser(serial_waves([](int) { return 100e-12; }), 3);
    check::that(r.words == 6, "six words");
    check::that(r.bits == 48, "48 bits");
    check::that(r.errors == 0, "no errors");
    check::that(r.glitches == 0, "no glitches");
    check::near(r.clock_to_out_worst * 1e12, 100, 3, "clock to out");
    check::near(r.latency * 1e12, 1975, 3, "latency");
}

TEST(serialiser_catches_reversed_order)
{
    auto r = check_serialiser(serial_waves([](int) { return 100e-12; }, true), 3);
    check::that(r.errors > 0, "d7 first must fail");
}

TEST(serialiser_catches_doubled_delay)
{
    auto r = check_serialiser(serial_waves([](int) { return 200e-12; }), 3);
    check::near(r.clock_to_out_worst * 1e12, 200, 3, "clock to out");
    check::that(r.errors == 0, "still read in the middle of the bit");
}

TEST(serialiser_worst_in_both_orders)
{
    auto early = check_serialiser(serial_waves([](int k) { return k % 2 ? 80e-12 : 120e-12; }), 3);
    auto late = check_serialiser(serial_waves([](int k) { return k % 2 ? 120e-12 : 80e-12; }), 3);
    check::near(early.clock_to_out_worst * 1e12, 120, 3, "even edges slow");
    check::near(late.clock_to_out_worst * 1e12, 120, 3, "odd edges slow");
}

TEST(serialiser_rejects_bad_input)
{
    check::throws<WaveError>([] { Waves::read("tests/cases/no_such_file.dat"); }, "missing file");
    auto flat = build({{"v(vser)", [](double) { return vdd; }},
                       {"v(clk200)", [](double t) { return square(5e-9, start, t); }},
                       {"v(clk800)", [](double t) { return square(1.25e-9, start, t); }},
                       {"v(dout)", [](double) { return 0.0; }}},
        20e-9, 5e-12);
    check::throws<MeasureError>([&] { check_serialiser(flat, 3); }, "dout never switches");
    auto no_data = build({{"v(vser)", [](double) { return vdd; }}, {"v(clk800)", [](double) { return 0.0; }}}, 1e-9);
    check::throws<WaveError>([&] { check_serialiser(no_data, 3); }, "missing columns");
}

namespace {

// drive mode around two din edges, then odt, with the outputs given as delays after din
struct PredriverCase {
    double pu_delay = 120e-12;
    double pd_delay = 100e-12;
    double mode_delay = 150e-12;
    bool retimed = true;
    bool reset_clears = true; // false: the outputs sit in odt from power-up to the first clock edge
    bool reset_holds = true;  // false: off in reset, then odt from the release to the first clock edge
    bool with_reset = true;   // false: no rst_n column
    bool reset_pulsed = true; // false: rst_n stays high
};

// rst_n low from 0.3 ns to 0.7 ns, before the first clock edge at 1 ns
const std::vector<std::pair<double, bool>> reset_pulse = {{0.3e-9, false}, {0.7e-9, true}};
const double reset_release = 0.7e-9 + edge / 2;

Waves predriver_waves(const PredriverCase &c)
{
    double stop = 12e-9;
    // rising clk800 edges at start + k * 1.25 ns, din moves 100 ps after every edge
    std::vector<std::pair<double, bool>> din;
    std::vector<int> pattern = {0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 1, 1};
    for (std::size_t k = 0; k < pattern.size(); ++k)
        din.push_back({start + k * ui + 100e-12, pattern[k] != 0});
    // drive from edge 1, odt from edge 6, pins 325 ps before the edge
    double drive_edge = start + 1.25e-9;
    double odt_edge = start + 6 * 1.25e-9;
    std::vector<std::pair<double, bool>> mode0 = {{drive_edge - 325e-12, true}, {odt_edge - 325e-12, false}};
    std::vector<std::pair<double, bool>> mode1 = {{odt_edge - 325e-12, true}};
    double drive_at = c.retimed ? drive_edge + c.mode_delay : drive_edge - 325e-12 + c.mode_delay;
    double odt_at = c.retimed ? odt_edge + c.mode_delay : odt_edge - 325e-12 + c.mode_delay;
    auto din_at = [din](double t) { return ramp(din, false, t) > vdd / 2; };

    // outputs built from the intended logic with fixed delays
    std::vector<std::pair<double, bool>> pu;
    std::vector<std::pair<double, bool>> pd;
    auto state = [&](double t, bool pull_up) {
        bool drive = t >= drive_at && t < odt_at;
        bool odt = t >= odt_at;
        if (t < start && (!c.reset_clears || (!c.reset_holds && t >= reset_release)))
            odt = true;
        if (odt)
            return pull_up ? false : false;
        if (!drive)
            return pull_up ? true : false;
        bool bit = din_at(t - (pull_up ? c.pu_delay : c.pd_delay));
        return !bit;
    };
    bool pu_level = state(0, true);
    bool pd_level = state(0, false);
    for (double t = 0; t <= stop; t += 1e-12) {
        bool u = state(t, true);
        bool d = state(t, false);
        if (u != pu_level)
            pu.push_back({t - edge / 2, u});
        if (d != pd_level)
            pd.push_back({t - edge / 2, d});
        pu_level = u;
        pd_level = d;
    }
    bool pu_first = state(0, true);
    bool pd_first = state(0, false);
    std::vector<Signal> signals = {{"v(vpre)", [](double) { return vdd; }},
                  {"supply", [](double) { return 1e-3; }},
                  {"v(clk800)", [](double t) { return square(1.25e-9, start, t); }},
                  {"v(din)", [din](double t) { return ramp(din, false, t); }},
                  {"v(mode0)", [mode0](double t) { return ramp(mode0, false, t); }},
                  {"v(mode1)", [mode1](double t) { return ramp(mode1, false, t); }},
                  {"v(pu_on_b)", [pu, pu_first](double t) { return ramp(pu, pu_first, t); }},
                  {"v(pd_on)", [pd, pd_first](double t) { return ramp(pd, pd_first, t); }}};
    if (c.with_reset)
        signals.push_back({"v(rst_n)", [&c](double t) { return c.reset_pulsed ? ramp(reset_pulse, true, t) : vdd; }});
    return build(signals, stop);
}

}

TEST(predriver_known_delays)
{
    auto r = check_predriver(predriver_waves({}));
    check::that(r.level_errors == 0, "levels");
    check::that(r.drive_edges >= 4, "drive edges seen");
    check::near(r.delay_worst * 1e12, 120, 3, "worst delay");
    // pd_on rises 20 ps before pu_on_b when din falls
    check::near(r.overlap_worst * 1e12, 20, 3, "overlap");
    check::near(r.gap_min * 1e12, -20, 3, "gap");
    check::near(r.mode_delay_worst * 1e12, 150, 3, "mode delay");
    check::near(r.energy_per_bit * 1e12, 1.125, 0.03, "energy of 1 mA at 1.8 V over a UI");
    check::that(r.reset_checks == 2 && r.reset_errors == 0, "off at the end of reset and after it");
}

TEST(predriver_reset_each_sample)
{
    PredriverCase ignored;
    ignored.reset_clears = false;
    auto r = check_predriver(predriver_waves(ignored));
    check::that(r.reset_checks == 2 && r.reset_errors == 2, "odt through reset fails both samples");
    PredriverCase lost;
    lost.reset_holds = false;
    r = check_predriver(predriver_waves(lost));
    check::that(r.reset_checks == 2 && r.reset_errors == 1, "odt after the release fails the second sample only");
    PredriverCase missing;
    missing.with_reset = false;
    check::throws<WaveError>([&] { check_predriver(predriver_waves(missing)); }, "no rst_n column");
    PredriverCase unpulsed;
    unpulsed.reset_pulsed = false;
    check::throws<MeasureError>([&] { check_predriver(predriver_waves(unpulsed)); }, "rst_n never low");
}

TEST(predriver_overlap_in_both_orders)
{
    PredriverCase swapped;
    swapped.pu_delay = 100e-12;
    swapped.pd_delay = 140e-12;
    auto r = check_predriver(predriver_waves(swapped));
    check::near(r.delay_worst * 1e12, 140, 3, "worst delay");
    check::near(r.overlap_worst * 1e12, 40, 3, "overlap when din rises");
}

TEST(predriver_catches_unretimed_mode)
{
    PredriverCase early;
    early.retimed = false;
    auto r = check_predriver(predriver_waves(early));
    check::that(r.mode_delay_min < 0, "mode change ahead of the clock edge");
}

TEST(predriver_rejects_bad_input)
{
    check::throws<WaveError>([] { Waves::read("tests/cases/no_such_file.dat"); }, "missing file");
    auto idle = build({{"v(vpre)", [](double) { return vdd; }},
                       {"supply", [](double) { return 0.0; }},
                       {"v(clk800)", [](double t) { return square(1.25e-9, start, t); }},
                       {"v(din)", [](double) { return 0.0; }},
                       {"v(mode0)", [](double) { return 0.0; }},
                       {"v(mode1)", [](double) { return 0.0; }},
                       {"v(pu_on_b)", [](double) { return vdd; }},
                       {"v(pd_on)", [](double) { return 0.0; }}},
        10e-9, 5e-12);
    check::throws<MeasureError>([&] { check_predriver(idle); }, "no din edge in drive");
    auto low_supply = build({{"v(vpre)", [](double) { return 0.0; }}, {"v(clk800)", [](double) { return 0.0; }}}, 1e-9);
    check::throws<MeasureError>([&] { check_predriver(low_supply); }, "no supply");
}

int main() { return check::run_all(); }
