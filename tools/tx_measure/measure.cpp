#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace tayra {

namespace {

double rail(const Waves &waves, const std::string &supply)
{
    const auto &v = waves.column(supply);
    double mean = std::accumulate(v.begin(), v.end(), 0.0) / v.size();
    if (!(mean > 0.5 && mean < 3.0))
        throw MeasureError(supply + " is not a supply near 1.8 V");
    return mean;
}

bool high(const Waves &waves, const std::string &name, double t, double threshold)
{
    return waves.at(name, t) > threshold;
}

std::vector<double> times(const std::vector<Crossing> &list, int direction)
{
    std::vector<double> out;
    for (const auto &c : list) {
        if (direction == 0 || (direction > 0) == c.rising)
            out.push_back(c.time);
    }
    return out;
}

// index of the last time at or before t, or -1
long last_before(const std::vector<double> &sorted, double t)
{
    auto upper = std::upper_bound(sorted.begin(), sorted.end(), t);
    return static_cast<long>(upper - sorted.begin()) - 1;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw MeasureError("median of nothing");
    std::sort(values.begin(), values.end());
    return values[values.size() / 2];
}

double unit_interval(const std::vector<double> &clock)
{
    std::vector<double> steps;
    for (std::size_t i = 1; i < clock.size(); ++i)
        steps.push_back(clock[i] - clock[i - 1]);
    return median(steps);
}

}

std::vector<Crossing> crossings(const std::vector<double> &t, const std::vector<double> &v, double threshold)
{
    if (t.size() != v.size())
        throw MeasureError("crossings: unequal vectors");
    std::vector<Crossing> out;
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool before = v[i - 1] > threshold;
        bool after = v[i] > threshold;
        if (before == after)
            continue;
        double at = t[i - 1] + (threshold - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]);
        out.push_back({at, after});
    }
    return out;
}

SerialResult check_serialiser(const Waves &waves, int latency_ui)
{
    double threshold = rail(waves, "v(vser)") / 2;
    const auto &t = waves.time();
    auto clock = times(crossings(t, waves.column("v(clk800)"), threshold), 0);
    auto capture = times(crossings(t, waves.column("v(clk200)"), threshold), +1);
    auto dout = crossings(t, waves.column("v(dout)"), threshold);
    if (clock.size() < 20 || capture.size() < 2)
        throw MeasureError("too few clock edges");
    if (dout.empty())
        throw MeasureError("dout never switches");
    double ui = unit_interval(clock);

    SerialResult result;
    std::vector<double> delays;
    std::vector<int> per_edge(clock.size(), 0);
    for (const auto &d : dout) {
        long i = last_before(clock, d.time);
        if (i < 0)
            continue;
        delays.push_back(d.time - clock[i]);
        ++per_edge[i];
    }
    if (delays.empty())
        throw MeasureError("dout does not switch after the clock starts");
    for (int count : per_edge)
        result.glitches += std::max(0, count - 1);
    result.clock_to_out_worst = *std::max_element(delays.begin(), delays.end());
    result.clock_to_out_median = median(delays);

    std::vector<double> dout_times = times(dout, 0);
    std::vector<double> latencies;
    int previous_last = -1;
    for (double edge : capture) {
        double start = edge + latency_ui * ui;
        auto nearest = std::min_element(clock.begin(), clock.end(),
            [start](double a, double b) { return std::fabs(a - start) < std::fabs(b - start); });
        std::size_t first = nearest - clock.begin();
        if (std::fabs(*nearest - start) > ui / 2 || first + 8 >= clock.size())
            break;
        std::vector<int> sent;
        std::vector<int> got;
        for (int j = 0; j < 8; ++j) {
            sent.push_back(high(waves, "v(d" + std::to_string(j) + ")", edge, threshold));
            double sample = (clock[first + j] + clock[first + j + 1]) / 2 + result.clock_to_out_median;
            got.push_back(high(waves, "v(dout)", sample, threshold));
        }
        for (int j = 0; j < 8; ++j)
            result.errors += sent[j] != got[j];
        ++result.words;

        if (previous_last >= 0 && got[0] != previous_last) {
            long k = last_before(dout_times, clock[first + 1]);
            if (k >= 0 && dout_times[k] >= clock[first])
                latencies.push_back(dout_times[k] - edge);
        }
        previous_last = got[7];
    }
    if (result.words == 0)
        throw MeasureError("no whole word reached dout");
    if (latencies.empty())
        throw MeasureError("no word starts with a transition, latency unknown");
    result.bits = 8 * result.words;
    result.latency = std::accumulate(latencies.begin(), latencies.end(), 0.0) / latencies.size();
    return result;
}

namespace {

enum Mode { off, drive, odt };

Mode decode(bool mode1, bool mode0)
{
    if (!mode1 && mode0)
        return drive;
    if (mode1 && !mode0)
        return odt;
    return off;
}

// expected pu_on_b and pd_on
std::pair<bool, bool> expected(Mode mode, bool din)
{
    switch (mode) {
    case drive:
        return {!din, !din};
    case odt:
        return {false, false};
    default:
        return {true, false};
    }
}

}

PredriverResult check_predriver(const Waves &waves)
{
    double threshold = rail(waves, "v(vpre)") / 2;
    const auto &t = waves.time();
    auto clock = times(crossings(t, waves.column("v(clk800)"), threshold), 0);
    auto rising = times(crossings(t, waves.column("v(clk800)"), threshold), +1);
    if (clock.size() < 8 || rising.size() < 4)
        throw MeasureError("too few clock edges");
    double ui = unit_interval(clock);
    auto din = crossings(t, waves.column("v(din)"), threshold);
    auto pu = crossings(t, waves.column("v(pu_on_b)"), threshold);
    auto pd = crossings(t, waves.column("v(pd_on)"), threshold);
    auto pu_times = times(pu, 0);
    auto pd_times = times(pd, 0);

    std::vector<Mode> modes;
    for (double r : rising)
        modes.push_back(decode(high(waves, "v(mode1)", r, threshold), high(waves, "v(mode0)", r, threshold)));
    auto mode_at = [&](double when) {
        long i = last_before(rising, when);
        return i < 0 ? Mode(-1) : modes[i];
    };

    PredriverResult result;

    // levels late in every bit
    for (std::size_t i = 0; i + 1 < clock.size(); ++i) {
        if (last_before(rising, clock[i]) < 0)
            continue;
        Mode mode = mode_at(clock[i]);
        bool bit = high(waves, "v(din)", clock[i] + ui / 2, threshold);
        auto want = expected(mode, bit);
        double sample = clock[i] + 0.9 * ui;
        ++result.levels_checked;
        if (high(waves, "v(pu_on_b)", sample, threshold) != want.first || high(waves, "v(pd_on)", sample, threshold) != want.second)
            ++result.level_errors;
    }

    // data edges inside drive
    std::vector<double> delays;
    std::vector<double> overlaps;
    for (const auto &edge : din) {
        if (mode_at(edge.time - ui) != drive || mode_at(edge.time) != drive || mode_at(edge.time + ui) != drive)
            continue;
        auto next = [&](const std::vector<Crossing> &list, bool rising_edge) {
            for (const auto &c : list) {
                if (c.time > edge.time && c.time < edge.time + ui && c.rising == rising_edge)
                    return c.time;
            }
            throw MeasureError("no output edge follows a din edge in drive");
        };
        // both outputs move opposite to din
        double pu_edge = next(pu, !edge.rising);
        double pd_edge = next(pd, !edge.rising);
        delays.push_back(std::max(pu_edge, pd_edge) - edge.time);
        // the side turning off must lead the side turning on
        double off_edge = edge.rising ? pd_edge : pu_edge;
        double on_edge = edge.rising ? pu_edge : pd_edge;
        overlaps.push_back(off_edge - on_edge);
        ++result.drive_edges;
    }
    if (delays.empty())
        throw MeasureError("no din edge inside drive");
    result.delay_worst = *std::max_element(delays.begin(), delays.end());
    result.gap_min = -*std::max_element(overlaps.begin(), overlaps.end());

    // both sides on at once, anywhere
    std::vector<double> events = pu_times;
    events.insert(events.end(), pd_times.begin(), pd_times.end());
    events.push_back(t.front());
    events.push_back(t.back());
    std::sort(events.begin(), events.end());
    double run = 0;
    for (std::size_t i = 0; i + 1 < events.size(); ++i) {
        double middle = (events[i] + events[i + 1]) / 2;
        bool both = !high(waves, "v(pu_on_b)", middle, threshold) && high(waves, "v(pd_on)", middle, threshold);
        run = both ? run + (events[i + 1] - events[i]) : 0;
        result.overlap_worst = std::max(result.overlap_worst, run);
    }

    // mode changes, timed from the retiming edge
    auto pins = times(crossings(t, waves.column("v(mode0)"), threshold), 0);
    auto pins1 = times(crossings(t, waves.column("v(mode1)"), threshold), 0);
    pins.insert(pins.end(), pins1.begin(), pins1.end());
    std::sort(pins.begin(), pins.end());
    std::vector<double> mode_delays;
    for (std::size_t k = 1; k < rising.size(); ++k) {
        if (modes[k] == modes[k - 1])
            continue;
        long p = last_before(pins, rising[k]);
        if (p < 0 || pins[p] < rising[k - 1])
            throw MeasureError("mode changed with no pin edge");
        bool bit = high(waves, "v(din)", rising[k], threshold);
        auto before = expected(modes[k - 1], bit);
        auto after = expected(modes[k], bit);
        // first edge towards the new level after the pin moved, early if the path is not retimed
        auto first_after = [&](const std::vector<Crossing> &list, bool rising_edge) {
            for (const auto &c : list) {
                if (c.time > pins[p] && c.rising == rising_edge) {
                    if (c.time > rising[k] + ui)
                        break;
                    return c.time - rising[k];
                }
            }
            throw MeasureError("an output did not follow a mode change");
        };
        if (before.first != after.first)
            mode_delays.push_back(first_after(pu, after.first));
        if (before.second != after.second)
            mode_delays.push_back(first_after(pd, after.second));
        if (before != after)
            ++result.mode_changes;
    }
    if (mode_delays.empty())
        throw MeasureError("no mode change moved an output");
    result.mode_delay_worst = *std::max_element(mode_delays.begin(), mode_delays.end());
    result.mode_delay_min = *std::min_element(mode_delays.begin(), mode_delays.end());

    // the bit boundary at the outputs is where a din edge after that clock edge lands
    std::vector<double> offsets;
    for (const auto &edge : din) {
        long i = last_before(clock, edge.time);
        if (i >= 0)
            offsets.push_back(edge.time - clock[i]);
    }
    double boundary = median(offsets) + median(delays);
    for (double d : mode_delays)
        result.mode_cut_worst = std::max(result.mode_cut_worst, std::fabs(d - boundary));

    // energy per bit over whole bits in steady drive
    const auto &supply = waves.column("supply");
    const auto &vdd = waves.column("v(vpre)");
    double energy = 0;
    int bits = 0;
    for (std::size_t i = 0; i + 1 < clock.size(); ++i) {
        if (mode_at(clock[i] - ui) != drive || mode_at(clock[i]) != drive || mode_at(clock[i + 1] + ui / 2) != drive)
            continue;
        for (std::size_t j = 1; j < t.size(); ++j) {
            double a = std::max(t[j - 1], clock[i]);
            double b = std::min(t[j], clock[i + 1]);
            if (b <= a)
                continue;
            double pa = interpolate(t, vdd, a) * interpolate(t, supply, a);
            double pb = interpolate(t, vdd, b) * interpolate(t, supply, b);
            energy += (pa + pb) / 2 * (b - a);
        }
        ++bits;
    }
    if (bits == 0)
        throw MeasureError("no whole bit in steady drive");
    result.energy_per_bit = energy / bits;

    // reset: off (pull-up and pull-down released) at the end of each low pulse of rst_n,
    // and still off halfway to the next clock edge, which shows that the flip-flops took it
    auto reset = crossings(t, waves.column("v(rst_n)"), threshold);
    auto off_at = [&](double when) {
        ++result.reset_checks;
        if (!high(waves, "v(pu_on_b)", when, threshold) || high(waves, "v(pd_on)", when, threshold))
            ++result.reset_errors;
    };
    for (std::size_t i = 0; i + 1 < reset.size(); ++i) {
        if (reset[i].rising || !reset[i + 1].rising)
            continue;
        double release = reset[i + 1].time;
        off_at(release - std::min(10e-12, (release - reset[i].time) / 4));
        long k = last_before(rising, release);
        double next = k + 1 < static_cast<long>(rising.size()) ? rising[k + 1] : t.back();
        off_at((release + next) / 2);
    }
    if (result.reset_checks == 0)
        throw MeasureError("no whole low pulse on rst_n");
    return result;
}

}
