#include "tayra_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <exception>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

using namespace tayra::model;

namespace {

// register map
constexpr int reg_control = 0x00;
constexpr int reg_status = 0x04;
constexpr int reg_codes = 0x08;
constexpr int reg_override = 0x0c;
constexpr int reg_window = 0x10;
constexpr int reg_train_time = 0x14;
constexpr std::uint32_t control_restart = 1u << 0;
constexpr std::uint32_t control_send = 1u << 1;
constexpr std::uint32_t control_all_legs = 0x7fu << 8;

constexpr int mid_code = 32;
constexpr int training_cycles_limit = 4000;
constexpr long long latency_limit_cycles = 6;
constexpr double training_limit_us = 40.0;

int failures = 0;
int cases = 0;
int not_run = 0;
int listed_misses = 0;

// cases on the pending list, as logic_case_ and the case name with underscores
std::set<std::string> listed;
std::set<std::string> judged;

void verdict(const std::string &name, bool pass, const std::string &detail)
{
    ++cases;
    judged.insert(name);
    bool is_listed = listed.count(name) != 0;
    const char *mark = pass ? "pass" : "FAIL";
    if (!pass && is_listed) {
        ++listed_misses;
        mark = "MISS";
    } else if (!pass) {
        ++failures;
    } else if (is_listed) {
        // a listed case that passes must leave the list, so it counts as a failure
        ++failures;
        mark = "LIST";
    }
    std::printf("%-34s %s  %s\n", name.c_str(), mark, detail.c_str());
    std::fflush(stdout);
}

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char *pattern, ...)
{
    va_list args;
    va_start(args, pattern);
    va_list again;
    va_copy(again, args);
    int length = std::vsnprintf(nullptr, 0, pattern, args);
    va_end(args);
    std::string text(length > 0 ? length : 0, '\0');
    std::vsnprintf(text.data(), text.size() + 1, pattern, again);
    va_end(again);
    return text;
}

std::uint16_t data_word(long long index)
{
    return static_cast<std::uint16_t>(index * 0x9e37 + 0x1d2b);
}

// two dies on a link, advanced one clk100 period at a time
class Bench {
public:
    virtual ~Bench() = default;
    virtual LogicPorts &die(int index) = 0;

    // ends just after a rising edge of clk100; a die that streams takes a new tx_word each cycle, and
    // every valid received word is kept
    void cycle()
    {
        advance();
        ++cycles_;
        for (int index = 0; index < 2; ++index) {
            if (streaming_[index]) {
                die(index).tx_word = data_word(stream_index_[index]++);
                taken_at_[die(index).tx_word] = cycles_ + 1;
            }
            if (die(index).rx_valid) {
                received_[index].push_back(die(index).rx_word);
                auto taken = taken_at_.find(die(index).rx_word);
                if (taken != taken_at_.end())
                    latency_ = std::max(latency_, cycles_ - taken->second);
            }
        }
    }

    long long cycles() const { return cycles_; }
    void stream(int index, bool on) { streaming_[index] = on; }
    std::vector<std::uint16_t> &received(int index) { return received_[index]; }

    // bytes that each serialiser loaded while its die drove, one list a burst
    std::vector<std::vector<std::uint8_t>> &bursts(int index) { return bursts_[index]; }

    // longest time in clk100 cycles from the edge that takes a streamed word to the one that raises rx_valid
    long long latency() const { return latency_; }

protected:
    virtual void advance() = 0;

    void serialised(int index, const LogicPorts &p)
    {
        bool driving = p.mode == mode_drive;
        if (driving && !driving_[index])
            bursts_[index].emplace_back();
        if (driving)
            bursts_[index].back().push_back(p.ser_data);
        driving_[index] = driving;
    }

private:
    long long cycles_ = 0;
    std::vector<std::vector<std::uint8_t>> bursts_[2];
    bool driving_[2] = {false, false};
    bool streaming_[2] = {false, false};
    long long stream_index_[2] = {0, 0};
    std::vector<std::uint16_t> received_[2];
    std::map<std::uint16_t, long long> taken_at_;
    long long latency_ = 0;
};

void apb_idle(LogicPorts &p)
{
    p.psel = false;
    p.penable = false;
    p.pwrite = false;
}

// setup phase, access phase, then idle; pready is never low
std::uint32_t apb_transfer(Bench &bench, int index, bool write, int address, std::uint32_t data, bool *error)
{
    LogicPorts &p = bench.die(index);
    p.psel = true;
    p.penable = false;
    p.pwrite = write;
    p.paddr = static_cast<std::uint8_t>(address);
    p.pwdata = data;
    bench.cycle();
    p.penable = true;
    bench.cycle();
    std::uint32_t value = p.prdata;
    if (error)
        *error = p.pslverr || !p.pready;
    apb_idle(p);
    return value;
}

std::uint32_t apb_read(Bench &bench, int index, int address, bool *error = nullptr)
{
    return apb_transfer(bench, index, false, address, 0, error);
}

void apb_write(Bench &bench, int index, int address, std::uint32_t data, bool *error = nullptr)
{
    apb_transfer(bench, index, true, address, data, error);
}

// the Verilated logic of both dies on the link model
class ModelBench : public Bench {
public:
    ModelBench(const Corner &corner, const Hooks &hooks, const Noise &noise = {})
        : link_(corner, make_verilated_logic(), make_verilated_logic(), noise, hooks)
    {
        link_.step();
    }

    LogicPorts &die(int index) override { return link_.die(index); }
    Link &link() { return link_; }

protected:
    // the link loads each serialiser at the step after a rising clk200, with the ports that edge left
    void advance() override
    {
        for (int i = 0; i < 4; ++i) {
            link_.step();
            contention_ += link_.die(0).mode == mode_drive && link_.die(1).mode == mode_drive;
            for (int index = 0; index < 2; ++index) {
                const LogicPorts &p = link_.die(index);
                if (p.clk200 && !clk200_[index])
                    serialised(index, p);
                clk200_[index] = p.clk200;
            }
        }
    }

public:
    long long contention_steps() const { return contention_; }

private:
    Link link_;
    long long contention_ = 0;
    bool clk200_[2] = {false, false};
};

// The same two dies on an ideal link of the testbench's own: each die slices its line cleanly
// inside a Vref window of codes, reads 1 below it and 0 above it, and its comparators follow
// thresholds in code. Time moves in steps of one UI (625 ps).
struct IdealSettings {
    int window_low[2] = {18, 18};
    int window_high[2] = {54, 54};
    int dqs_balance[2] = {32, 32};
    int pu_threshold[2] = {26, 26};
    int pd_threshold[2] = {24, 24};
    bool rzq_open[2] = {false, false};
    bool dead_strobe[2] = {false, false};
    int constant_line[2] = {-1, -1};
    int flight_ui[2] = {3, 3};
    int framing[2] = {0, 0};
    int des_delay_ui[2] = {2, 2};
    bool des_after_clock[2] = {false, false};
};

class IdealBench : public Bench {
public:
    explicit IdealBench(const IdealSettings &settings) : s_(settings)
    {
        for (int index = 0; index < 2; ++index) {
            logic_[index] = make_verilated_logic();
            ports_[index].role = index == 1;
            logic_[index]->eval(ports_[index]);
        }
    }

    LogicPorts &die(int index) override { return ports_[index]; }
    long long contention_ui() const { return contention_; }

    // zq_clk as zq_cal sees it, in UI
    struct ZqClock {
        int rises = 0;
        long long min_setup = 1 << 30, min_period = 1 << 30, max_period = 0, min_high = 1 << 30, max_high = 0;
        int changes_while_high = 0;
    };
    const ZqClock &zq_clock(int index) const { return zq_[index]; }

protected:
    void advance() override
    {
        do
            step();
        while ((ui_ - 1) % 16 != 0);
    }

private:
    struct Arrival {
        long long ui;
        bool bit;
        bool strobe;
    };

    bool strobe_running(int index) const { return ports_[index].mode == mode_drive && !s_.dead_strobe[index]; }

    void step()
    {
        long long u = ui_++;

        // serialisers load the byte present before the clk200 edge
        if (u % 8 == 0) {
            for (int index = 0; index < 2; ++index) {
                serialised(index, ports_[index]);
                if (ports_[index].mode != mode_drive)
                    continue;
                for (int k = 0; k < 8; ++k) {
                    bool bit = s_.constant_line[index] >= 0 ? s_.constant_line[index] != 0 : ((ports_[index].ser_data >> k) & 1) != 0;
                    arrivals_[1 - index].push_back({u + k + s_.flight_ui[index], bit, !s_.dead_strobe[index]});
                }
            }
        }
        contention_ += ports_[0].mode == mode_drive && ports_[1].mode == mode_drive;

        for (int index = 0; index < 2; ++index)
            receive(index, u);

        for (int index = 0; index < 2; ++index) {
            if (!s_.des_after_clock[index])
                deserialiser(index, u);
        }
        for (int index = 0; index < 2; ++index) {
            LogicPorts &p = ports_[index];
            p.clk100 = u % 16 < 8;
            p.clk200 = u % 8 < 4;
            logic_[index]->eval(p);
        }
        for (int index = 0; index < 2; ++index) {
            if (s_.des_after_clock[index])
                deserialiser(index, u);
            watch_zq(index, u);
            comparators(index);
        }
    }

    void receive(int index, long long u)
    {
        auto &queue = arrivals_[index];
        LogicPorts &p = ports_[index];
        while (!queue.empty() && queue.front().ui <= u) {
            Arrival arrival = queue.front();
            queue.pop_front();
            if (!arrival.strobe)
                continue;
            bool bit = arrival.bit;
            if (p.vref_code < s_.window_low[index])
                bit = true;
            else if (p.vref_code > s_.window_high[index])
                bit = false;
            history_[index] = static_cast<std::uint8_t>((history_[index] >> 1) | (bit ? 0x80 : 0));
            ++bits_[index];
            if ((bits_[index] - s_.framing[index]) % 8 == 0)
                bytes_[index].push_back({u + s_.des_delay_ui[index], history_[index]});
        }
    }

    void deserialiser(int index, long long u)
    {
        LogicPorts &p = ports_[index];
        auto &queue = bytes_[index];
        if (!queue.empty() && queue.front().ui <= u) {
            p.des_data = queue.front().data;
            queue.pop_front();
            p.des_clk = true;
            fall_[index] = u + 4;
            logic_[index]->eval(p);
        } else if (p.des_clk && u >= fall_[index]) {
            p.des_clk = false;
            logic_[index]->eval(p);
        }
    }

    void watch_zq(int index, long long u)
    {
        const LogicPorts &p = ports_[index];
        ZqClock &z = zq_[index];
        int code = (p.zq_sel_pd << 12) | (p.pd_code << 6) | p.pu_code;
        if (code != last_code_[index]) {
            last_code_[index] = code;
            last_change_[index] = u;
            z.changes_while_high += p.zq_clk && last_zq_clk_[index];
        }
        if (p.zq_clk && !last_zq_clk_[index]) {
            if (z.rises > 0) {
                z.min_period = std::min(z.min_period, u - last_rise_[index]);
                z.max_period = std::max(z.max_period, u - last_rise_[index]);
            }
            ++z.rises;
            z.min_setup = std::min(z.min_setup, u - last_change_[index]);
            last_rise_[index] = u;
        }
        if (!p.zq_clk && last_zq_clk_[index]) {
            z.min_high = std::min(z.min_high, u - last_rise_[index]);
            z.max_high = std::max(z.max_high, u - last_rise_[index]);
        }
    }

    void comparators(int index)
    {
        LogicPorts &p = ports_[index];
        if (p.zq_clk && !last_zq_clk_[index]) {
            if (p.zq_sel_pd)
                p.zq_cmp = p.pd_code < s_.pd_threshold[index];
            else
                p.zq_cmp = !s_.rzq_open[index] && p.pu_code < s_.pu_threshold[index];
        }
        if (p.duty_clk && !last_duty_clk_[index])
            p.duty_hi = strobe_running(1 - index) ? p.dqs_vref_code < s_.dqs_balance[index] : true;
        last_zq_clk_[index] = p.zq_clk;
        last_duty_clk_[index] = p.duty_clk;
    }

    struct Byte {
        long long ui;
        std::uint8_t data;
    };

    IdealSettings s_;
    std::unique_ptr<Logic> logic_[2];
    LogicPorts ports_[2];
    long long ui_ = 0;
    std::deque<Arrival> arrivals_[2];
    std::deque<Byte> bytes_[2];
    std::uint8_t history_[2] = {0, 0};
    long long bits_[2] = {0, 0};
    long long fall_[2] = {0, 0};
    bool last_zq_clk_[2] = {false, false};
    bool last_duty_clk_[2] = {false, false};
    long long contention_ = 0;
    ZqClock zq_[2];
    int last_code_[2] = {-1, -1};
    long long last_change_[2] = {0, 0};
    long long last_rise_[2] = {0, 0};
};

// training from reset, with each die's reset released after its own number of cycles
struct Training {
    bool done[2] = {false, false};
    double done_us[2] = {0, 0};
    double pu_flag_us[2] = {-1, -1};
    bool fail[2] = {false, false};
    bool pu_timeout[2] = {false, false};
    bool pd_timeout[2] = {false, false};
    bool empty[2] = {false, false};
    int pu[2] = {0, 0}, pd[2] = {0, 0}, vref[2] = {0, 0}, dqs[2] = {0, 0};
    int low[2] = {0, 0}, high[2] = {0, 0};
    bool aligned[2] = {false, false};
    int shift[2] = {0, 0};
    double register_us[2] = {0, 0};
    int first_driver = -1;
};

Training train(Bench &bench, int release_a = 4, int release_b = 4)
{
    Training t;
    int release[2] = {release_a, release_b};
    for (int index = 0; index < 2; ++index) {
        bench.die(index).rst_n = false;
        apb_idle(bench.die(index));
    }
    for (long long c = 0; c < training_cycles_limit + release_a + release_b; ++c) {
        for (int index = 0; index < 2; ++index)
            bench.die(index).rst_n = c >= release[index];
        bench.cycle();
        for (int index = 0; index < 2; ++index) {
            const LogicPorts &p = bench.die(index);
            if (t.first_driver < 0 && p.mode == mode_drive)
                t.first_driver = index;
            if (p.zq_pu_timeout && t.pu_flag_us[index] < 0)
                t.pu_flag_us[index] = 0.01 * (c + 1 - release[index]);
            if (p.train_done && !t.done[index]) {
                t.done[index] = true;
                t.done_us[index] = 0.01 * (c + 1 - release[index]);
            }
        }
        if (t.done[0] && t.done[1])
            break;
    }
    for (int index = 0; index < 2; ++index) {
        const LogicPorts &p = bench.die(index);
        t.fail[index] = p.train_fail;
        t.pu_timeout[index] = p.zq_pu_timeout;
        t.pd_timeout[index] = p.zq_pd_timeout;
        t.empty[index] = p.vref_empty;
        t.pu[index] = p.pu_code;
        t.pd[index] = p.pd_code;
        t.vref[index] = p.vref_code;
        t.dqs[index] = p.dqs_vref_code;
    }
    for (int index = 0; index < 2; ++index) {
        std::uint32_t window = apb_read(bench, index, reg_window);
        std::uint32_t status = apb_read(bench, index, reg_status);
        t.low[index] = window & 0x3f;
        t.high[index] = (window >> 8) & 0x3f;
        t.shift[index] = (window >> 16) & 0xf;
        t.aligned[index] = (status >> 5) & 1;
        t.register_us[index] = 0.01 * (apb_read(bench, index, reg_train_time) & 0xffff);
    }
    return t;
}

// die tx streams words to die rx after training; the words it serialised must reach rx_word once, in
// order and with nothing else, and its burst must end with one postamble byte
struct Stream {
    bool pass = false;
    std::size_t received = 0;
    std::string detail;
};

Stream stream_words(Bench &bench, int tx, int rx, int words)
{
    Stream result;
    std::vector<std::uint16_t> &got = bench.received(rx);
    auto &bursts = bench.bursts(tx);
    got.clear();
    bursts.clear();
    bench.stream(tx, true);
    apb_write(bench, tx, reg_control, control_send | control_all_legs);
    for (int i = 0; i < words; ++i)
        bench.cycle();
    apb_write(bench, tx, reg_control, control_all_legs);
    bench.stream(tx, false);
    for (int i = 0; i < 20; ++i)
        bench.cycle();

    // words as the sending die serialised them, each burst a whole number of words and one postamble byte
    std::vector<std::uint16_t> sent;
    bool framed = bursts.size() == 1;
    for (const auto &burst : bursts) {
        framed = framed && burst.size() % 2 == 1 && burst.back() == 0xff;
        for (std::size_t i = 0; i + 1 < burst.size(); i += 2)
            sent.push_back(static_cast<std::uint16_t>(burst[i] | burst[i + 1] << 8));
    }
    bool data = sent.size() >= static_cast<std::size_t>(words);
    for (std::size_t i = 1; data && i < sent.size(); ++i)
        data = sent[i] == static_cast<std::uint16_t>(sent[i - 1] + data_word(1) - data_word(0));

    std::size_t in_order = 0;
    while (in_order < got.size() && in_order < sent.size() && got[in_order] == sent[in_order])
        ++in_order;
    result.received = got.size();
    result.pass = framed && data && in_order == sent.size() && got.size() == sent.size();
    result.detail = format("%zu words sent in %zu bursts%s, %zu received, %zu in order", sent.size(), bursts.size(),
                           framed ? "" : " not framed", got.size(), in_order);
    return result;
}

int expected_pd_code(const Corner &corner, int pu_code)
{
    int code = 0;
    for (int c = 0; c < codes; ++c) {
        if (zq_decision(corner, pu_code, c, true, false))
            code = c;
    }
    return code;
}

std::string codes_text(const Training &t, int index)
{
    return format("pu %d pd %d vref %d (window %d to %d) dqs %d, done at %.2f us", t.pu[index], t.pd[index],
                  t.vref[index], t.low[index], t.high[index], t.dqs[index], t.done_us[index]);
}

std::string flags_text(const Training &t, int index)
{
    return format("done %d fail %d pu_timeout %d pd_timeout %d empty %d aligned %d", t.done[index], t.fail[index],
                  t.pu_timeout[index], t.pd_timeout[index], t.empty[index], t.aligned[index]);
}

bool clean_finish(const Training &t, int index)
{
    return t.done[index] && !t.fail[index] && !t.pu_timeout[index] && !t.pd_timeout[index] && !t.empty[index] &&
           t.aligned[index];
}

// passing codes of die rx found apart from the logic: its Vref is overridden code by code while die tx
// streams, and the link model's own bit count decides; the longest clean run is the window
struct Sweep {
    int low = -1, high = -1;
};

Sweep sweep_window(ModelBench &bench, int tx, int rx)
{
    bool clean[codes] = {};
    bench.stream(tx, true);
    apb_write(bench, tx, reg_control, control_send | control_all_legs);
    for (int code = 0; code < codes; ++code) {
        apb_write(bench, rx, reg_override, (1u << 23) | (static_cast<std::uint32_t>(code) << 16));
        for (int i = 0; i < 8; ++i)
            bench.cycle();
        LaneCount before = bench.link().count(rx, 0);
        for (int i = 0; i < 48; ++i)
            bench.cycle();
        LaneCount after = bench.link().count(rx, 0);
        clean[code] = after.bits > before.bits && after.errors == before.errors;
    }
    apb_write(bench, rx, reg_override, 0);
    apb_write(bench, tx, reg_control, control_all_legs);
    bench.stream(tx, false);
    for (int i = 0; i < 20; ++i)
        bench.cycle();

    Sweep sweep;
    int run = 0, best = 0;
    for (int code = 0; code < codes; ++code) {
        run = clean[code] ? run + 1 : 0;
        if (run > best) {
            best = run;
            sweep.high = code;
            sweep.low = code - run + 1;
        }
    }
    return sweep;
}

// normal training at a corner: both dies finish without a flag, with the tables' ZQ codes, the strobe
// code within one of the balance, training under 40 us and the register's time equal to the measured
// one; each window edge within two codes of a sweep of 768 bits a code and the code at its centre;
// words streaming both ways once, in order and with no bit error
void case_normal(const std::string &folder, const std::string &name, const Hooks &hooks = {},
                 const std::string &label = "")
{
    Corner corner = Corner::load(folder + "/" + name);
    ModelBench bench(corner, hooks);
    Training t = train(bench);
    bool pass = t.first_driver == 0;
    std::string detail;
    for (int index = 0; index < 2; ++index) {
        pass = pass && clean_finish(t, index);
        pass = pass && t.pu[index] == corner.zq_pu_code && t.pd[index] == corner.zq_pd_code;
        pass = pass && std::abs(t.dqs[index] - corner.dqs_balance_code) <= 1;
        pass = pass && t.vref[index] == (t.low[index] + t.high[index]) / 2;
        pass = pass && t.done_us[index] <= training_limit_us;
        pass = pass && std::fabs(t.register_us[index] - t.done_us[index]) <= 0.05;
        detail += format("die %d: %s; ", index, codes_text(t, index).c_str());
    }
    LaneCount before[2] = {bench.link().count(0, 0), bench.link().count(1, 0)};
    Stream ab = stream_words(bench, 0, 1, 64);
    Stream ba = stream_words(bench, 1, 0, 64);
    LaneCount after[2] = {bench.link().count(0, 0), bench.link().count(1, 0)};
    std::uint64_t errors = after[0].errors - before[0].errors + after[1].errors - before[1].errors;
    std::uint64_t bits = after[0].bits - before[0].bits + after[1].bits - before[1].bits;
    pass = pass && ab.pass && ba.pass && errors == 0 && bits > 0 && bench.contention_steps() == 0;
    detail += format("A to B %s, B to A %s, %llu bit errors in %llu bits; ", ab.detail.c_str(), ba.detail.c_str(),
                     static_cast<unsigned long long>(errors), static_cast<unsigned long long>(bits));
    for (int rx = 0; rx < 2; ++rx) {
        Sweep sweep = sweep_window(bench, 1 - rx, rx);
        pass = pass && sweep.low >= 0 && std::abs(sweep.low - t.low[rx]) <= 2 && std::abs(sweep.high - t.high[rx]) <= 2;
        detail += format("die %d sweep %d to %d; ", rx, sweep.low, sweep.high);
    }
    verdict(label.empty() ? "normal " + name : label, pass, detail);
}

// two dies on the link model with unequal windows, die A's data launched 150 ps late against its strobe: the
// normal case's conditions, with each die centred on its own window and die A (role 0) driving first
void case_unequal_windows(const std::string &folder)
{
    Hooks hooks;
    hooks.dq_delay_ps[0] = 150;
    case_normal(folder, "tt", hooks, "two dies, model, unequal windows");
}

// RZQ open on die A: its pull-up phase times out and loads the mid code, the flag rises within
// 40 us, the pull-down phase calibrates against the replica at the mid code, and training completes
void case_rzq_open(const std::string &folder)
{
    Corner corner = Corner::load(folder + "/tt");
    Hooks hooks;
    hooks.rzq_open[0] = true;
    ModelBench bench(corner, hooks);
    Training t = train(bench);
    int pd_expected = expected_pd_code(corner, mid_code);
    bool pass = t.pu_timeout[0] && t.pu[0] == mid_code && !t.pd_timeout[0] && t.pd[0] == pd_expected &&
                t.pu_flag_us[0] > 0 && t.pu_flag_us[0] <= training_limit_us && t.done[0] && t.done[1] &&
                !t.fail[0] && !t.fail[1] && !t.empty[0] && !t.empty[1] && clean_finish(t, 1) &&
                t.pu[1] == corner.zq_pu_code;
    verdict("rzq open", pass,
            format("die A: pu_timeout %d pu %d pd %d (want %d), flag at %.2f us, done at %.2f us; die B pu %d",
                   t.pu_timeout[0], t.pu[0], t.pd[0], pd_expected, t.pu_flag_us[0], t.done_us[0], t.pu[1]));
}

// ZQ end code from a stated comparator: the comparator reads 1 (weaker) below a threshold code and 0
// at and above it. The pull-up must end on the threshold (the stronger of its dither) and the pull-down
// one below it (the weaker), with thresholds below and above the mid code in both orders. zq_clk must
// rise exactly 128 times, every 100 ns, stay high 20 ns, and see the codes and zq_sel_pd held for the
// 60 ns before each rise and while it is high
void case_zq_end_code()
{
    const int thresholds[2][2] = {{12, 50}, {50, 12}};
    for (const auto &pair : thresholds) {
        IdealSettings settings;
        settings.pu_threshold[0] = pair[0];
        settings.pd_threshold[0] = pair[1];
        settings.pu_threshold[1] = pair[1];
        settings.pd_threshold[1] = pair[0];
        IdealBench bench(settings);
        Training t = train(bench);
        bool pass = t.pu[0] == pair[0] && t.pd[0] == pair[1] - 1 && t.pu[1] == pair[1] && t.pd[1] == pair[0] - 1 &&
                    !t.pu_timeout[0] && !t.pd_timeout[0] && !t.pu_timeout[1] && !t.pd_timeout[1];
        const auto &z = bench.zq_clock(0);
        pass = pass && z.rises == 128 && z.min_period == 160 && z.max_period == 160 && z.min_high == 32 &&
               z.max_high == 32 && z.min_setup >= 96 && z.changes_while_high == 0;
        verdict(format("zq end code %d/%d", pair[0], pair[1]), pass,
                format("die A pu %d pd %d (want %d, %d), die B pu %d pd %d (want %d, %d); zq_clk %d rises, period "
                       "%lld to %lld UI, high %lld to %lld UI, codes held %lld UI before a rise, %d changes while high",
                       t.pu[0], t.pd[0], pair[0], pair[1] - 1, t.pu[1], t.pd[1], pair[1], pair[0] - 1, z.rises,
                       z.min_period, z.max_period, z.min_high, z.max_high, z.min_setup, z.changes_while_high));
    }
}

// Vref window reaching an end of the range: both dies finish without a flag, the window found
// reaches that end, the code is inside it, and training stays under 40 us
void case_window_end(const std::string &folder, const std::string &name, bool top)
{
    Corner corner = Corner::load(folder + "/" + name);
    ModelBench bench(corner, {});
    Training t = train(bench);
    bool pass = true;
    std::string detail;
    for (int index = 0; index < 2; ++index) {
        pass = pass && clean_finish(t, index);
        pass = pass && (top ? t.high[index] == codes - 1 : t.low[index] == 0);
        pass = pass && t.low[index] <= t.vref[index] && t.vref[index] <= t.high[index];
        pass = pass && t.done_us[index] <= training_limit_us;
        detail += format("die %d: %s; ", index, codes_text(t, index).c_str());
    }
    verdict("vref window " + name, pass, detail);
}

// strobe balance beyond an end of rx_vref_dqs: the search ends on that end code and training goes on
void case_strobe_end(const std::string &folder, const std::string &name, int end_code)
{
    Corner corner = Corner::load(folder + "/" + name);
    ModelBench bench(corner, {});
    Training t = train(bench);
    bool pass = t.dqs[0] == end_code && t.dqs[1] == end_code && t.done[0] && t.done[1];
    verdict("strobe threshold " + name, pass,
            format("dqs codes %d and %d (want %d), vref_empty %d %d, done at %.2f us", t.dqs[0], t.dqs[1], end_code,
                   t.empty[0], t.empty[1], t.done_us[1]));
}

// dead strobe from die A: die B's strobe search ends at code 63, its Vref search finds no window
// (vref_empty, mid code) and it never finds the marker (train_fail); die B to die A trains normally
void case_dead_strobe(const std::string &folder)
{
    Corner corner = Corner::load(folder + "/tt");
    Hooks hooks;
    hooks.dead_strobe[0] = true;
    ModelBench bench(corner, hooks);
    Training t = train(bench);
    bool pass = t.dqs[1] == codes - 1 && t.empty[1] && t.vref[1] == mid_code && t.fail[1] && t.done[1] &&
                clean_finish(t, 0);
    verdict("dead strobe", pass, format("die B dqs %d vref %d vref_empty %d train_fail %d; die A: %s", t.dqs[1],
                                        t.vref[1], t.empty[1], t.fail[1], codes_text(t, 0).c_str()));
}

// die A's line held at one level with its strobe running: no code passes on die B (vref_empty)
void case_constant_line(const std::string &folder, int level)
{
    Corner corner = Corner::load(folder + "/tt");
    Hooks hooks;
    hooks.constant_line[0] = level;
    ModelBench bench(corner, hooks);
    Training t = train(bench);
    bool pass = t.empty[1] && t.vref[1] == mid_code && t.done[1] && clean_finish(t, 0);
    verdict(format("constant line %d", level), pass,
            format("die B vref %d vref_empty %d window %d to %d", t.vref[1], t.empty[1], t.low[1], t.high[1]));
}

// die A released from reset late by 1, 4 and 12 us, so it sends while die B already searches, and
// receives after die B has stopped sending: each die ends with vref_empty or a window inside the window
// of a normal run, so no idle code joins a window
void case_late_transmitter(const std::string &folder)
{
    Corner corner = Corner::load(folder + "/tt");
    Training reference;
    {
        ModelBench bench(corner, {});
        reference = train(bench);
    }
    bool pass = true;
    std::string detail;
    for (int late : {100, 400, 1200}) {
        ModelBench bench(corner, {});
        Training t = train(bench, 4 + late, 4);
        for (int index = 0; index < 2; ++index) {
            bool inside = t.low[index] >= reference.low[index] && t.high[index] <= reference.high[index] &&
                          t.vref[index] >= reference.low[index] && t.vref[index] <= reference.high[index];
            pass = pass && t.done[index] && (t.empty[index] || inside);
            detail += format("%.0f us die %d: vref %d window %d to %d empty %d; ", 0.01 * late, index, t.vref[index],
                             t.low[index], t.high[index], t.empty[index]);
        }
    }
    detail += format("normal windows %d to %d and %d to %d", reference.low[0], reference.high[0], reference.low[1],
                     reference.high[1]);
    verdict("late transmitter", pass, detail);
}

// receive FIFO: each corner's delays with each of the four strobe-divider phases; training finishes
// without a flag, words stream both ways, every one once and in order, and none takes more than six
// clk100 cycles from the sending die's tx_word to the receiving die's rx_valid
void case_fifo_corners(const std::string &folder)
{
    int passed = 0, runs = 0;
    long long latency = 0;
    std::string misses;
    for (const char *name : {"tt", "ss", "ff"}) {
        Corner corner = Corner::load(folder + "/" + name);
        for (int phase = 0; phase < 4; ++phase) {
            Hooks hooks;
            hooks.divider_phase[0] = phase;
            hooks.divider_phase[1] = (phase + 1) & 3;
            ModelBench bench(corner, hooks);
            Training t = train(bench);
            Stream ab = stream_words(bench, 0, 1, 48);
            Stream ba = stream_words(bench, 1, 0, 48);
            bool ok = clean_finish(t, 0) && clean_finish(t, 1) && ab.pass && ba.pass &&
                      bench.latency() <= latency_limit_cycles;
            latency = std::max(latency, bench.latency());
            ++runs;
            if (ok)
                ++passed;
            else
                misses += format(" %s/%d (%s; %s)", name, phase, ab.detail.c_str(), ba.detail.c_str());
        }
    }
    verdict("fifo corner delays and dividers", passed == runs,
            format("%d of %d runs, latency at most %lld cycles%s", passed, runs, latency, misses.c_str()));
}

// receive FIFO on the ideal link: des_clk rising at each UI of the clk200 period, before and after the
// clock edges of the same instant; every word arrives once and in order, within six clk100 cycles
void case_fifo_phases()
{
    int passed = 0, runs = 0;
    long long latency = 0;
    std::string misses;
    for (int delay = 0; delay < 8; ++delay) {
        for (int after = 0; after < 2; ++after) {
            IdealSettings settings;
            for (int index = 0; index < 2; ++index) {
                settings.des_delay_ui[index] = delay;
                settings.des_after_clock[index] = after != 0;
            }
            IdealBench bench(settings);
            Training t = train(bench);
            Stream ab = stream_words(bench, 0, 1, 48);
            bool ok = clean_finish(t, 1) && ab.pass && bench.latency() <= latency_limit_cycles;
            latency = std::max(latency, bench.latency());
            ++runs;
            if (ok)
                ++passed;
            else
                misses += format(" %d/%d (%s, %s)", delay, after, flags_text(t, 1).c_str(), ab.detail.c_str());
        }
    }
    verdict("fifo des_clk phases", passed == runs,
            format("%d of %d runs, latency at most %lld cycles%s", passed, runs, latency, misses.c_str()));
}

// Vref check started at all 127 phases of PRBS7: the flight from die A is stepped over 127 UI, and
// every run must find exactly the ideal window on die B, so no good code fails on its ones count
void case_prbs_phases()
{
    int passed = 0;
    std::string misses;
    for (int phase = 0; phase < 127; ++phase) {
        IdealSettings settings;
        settings.flight_ui[0] = 3 + phase;
        IdealBench bench(settings);
        Training t = train(bench);
        bool ok = t.low[1] == settings.window_low[1] && t.high[1] == settings.window_high[1] && !t.empty[1] &&
                  t.aligned[1] && !t.fail[1];
        if (ok)
            ++passed;
        else if (misses.size() < 200)
            misses += format(" %d (%d to %d)", phase, t.low[1], t.high[1]);
    }
    verdict("prbs check at 127 phases", passed == 127, format("%d of 127 phases%s", passed, misses.c_str()));
}

// strobe started at each bit offset of the word (deserialiser framing 0 to 7, both byte orders):
// the marker is found, and words stream with the right boundary, once and in order
void case_bit_offsets()
{
    int passed = 0, runs = 0;
    std::string misses;
    for (int framing = 0; framing < 8; ++framing) {
        for (int byte_order = 0; byte_order < 2; ++byte_order) {
            IdealSettings settings;
            settings.framing[1] = framing;
            settings.flight_ui[0] = 3 + 8 * byte_order;
            IdealBench bench(settings);
            Training t = train(bench);
            Stream ab = stream_words(bench, 0, 1, 48);
            bool ok = t.aligned[1] && !t.fail[1] && ab.pass;
            ++runs;
            if (ok)
                ++passed;
            else
                misses += format(" %d/%d (shift %d, %s, %s)", framing, byte_order, t.shift[1], flags_text(t, 1).c_str(),
                                 ab.detail.c_str());
        }
    }
    verdict("strobe bit offsets and marker", passed == runs, format("%d of %d runs%s", passed, runs, misses.c_str()));
}

// strobe started at each of eight UI offsets on the link model: same pass condition
void case_model_offsets(const std::string &folder)
{
    Corner corner = Corner::load(folder + "/tt");
    int passed = 0;
    std::string misses;
    for (int offset = 0; offset < 8; ++offset) {
        Hooks hooks;
        hooks.tx_delay_ps[0] = offset * ui_ps;
        ModelBench bench(corner, hooks);
        Training t = train(bench);
        Stream ab = stream_words(bench, 0, 1, 48);
        if (clean_finish(t, 1) && ab.pass)
            ++passed;
        else
            misses += format(" %d (%s)", offset, ab.detail.c_str());
    }
    verdict("model strobe offsets", passed == 8, format("%d of 8 offsets%s", passed, misses.c_str()));
}

// two dies with unequal windows: die A sends first because of its role input, each die centres its
// own window, and the dies never drive the line together
void case_two_dies()
{
    IdealSettings settings;
    settings.window_low[0] = 30;
    settings.window_high[0] = 61;
    settings.window_low[1] = 5;
    settings.window_high[1] = 27;
    IdealBench bench(settings);
    bool a_first = false, b_first = false;
    for (int index = 0; index < 2; ++index) {
        bench.die(index).rst_n = false;
        apb_idle(bench.die(index));
    }
    for (int c = 0; c < 1500; ++c) {
        for (int index = 0; index < 2; ++index)
            bench.die(index).rst_n = c >= 4;
        bench.cycle();
        if (!a_first && !b_first) {
            a_first = bench.die(0).mode == mode_drive;
            b_first = bench.die(1).mode == mode_drive;
        }
    }
    Training t = train(bench);
    bool pass = a_first && !b_first && t.vref[0] == (30 + 61) / 2 && t.vref[1] == (5 + 27) / 2 &&
                clean_finish(t, 0) && clean_finish(t, 1) && bench.contention_ui() == 0;
    verdict("two dies, unequal windows", pass,
            format("die A sends first %d, vref %d and %d (want %d and %d), %lld UI of contention", a_first, t.vref[0],
                   t.vref[1], (30 + 61) / 2, (5 + 27) / 2, bench.contention_ui()));
}

// register block: reset values, leg enables written and read back, an error on an unmapped address
// and on a read-only write, an override that reaches its output, and a restart that trains again to
// the same codes
void case_registers()
{
    IdealBench bench(IdealSettings{});
    Training first = train(bench);
    bool pass = true;
    std::string detail;
    bool error = false;

    std::uint32_t codes_word = apb_read(bench, 0, reg_codes, &error);
    pass = pass && !error && (codes_word & 0x3f) == static_cast<std::uint32_t>(first.pu[0]) &&
           ((codes_word >> 16) & 0x3f) == static_cast<std::uint32_t>(first.vref[0]);

    apb_write(bench, 0, reg_control, 0x15u << 8, &error);
    pass = pass && !error && bench.die(0).leg_en == 0x15;
    std::uint32_t control = apb_read(bench, 0, reg_control);
    pass = pass && ((control >> 8) & 0x7f) == 0x15;
    apb_write(bench, 0, reg_control, control_all_legs);

    apb_read(bench, 0, 0x3c, &error);
    bool unmapped = error;
    apb_write(bench, 0, reg_status, 0, &error);
    bool read_only = error;
    apb_read(bench, 0, 0x06, &error);
    bool unaligned = error;
    pass = pass && unmapped && read_only && unaligned;

    apb_write(bench, 0, reg_override, (1u << 23) | (7u << 16));
    bench.cycle();
    bool overridden = bench.die(0).vref_code == 7;
    apb_write(bench, 0, reg_override, 0);
    bench.cycle();
    bool released = bench.die(0).vref_code == first.vref[0];
    pass = pass && overridden && released;

    for (int index = 0; index < 2; ++index) {
        LogicPorts &p = bench.die(index);
        p.psel = true;
        p.pwrite = true;
        p.paddr = reg_control;
        p.pwdata = control_restart | control_all_legs;
    }
    bench.cycle();
    for (int index = 0; index < 2; ++index)
        bench.die(index).penable = true;
    bench.cycle();
    for (int index = 0; index < 2; ++index)
        apb_idle(bench.die(index));
    bench.cycle();
    bench.cycle();
    bool dropped = !bench.die(0).train_done && !bench.die(1).train_done;
    int cycles = 0;
    while (!(bench.die(0).train_done && bench.die(1).train_done) && cycles < training_cycles_limit) {
        bench.cycle();
        ++cycles;
    }
    bool again = bench.die(0).train_done && bench.die(1).vref_code == first.vref[1] &&
                 bench.die(0).vref_code == first.vref[0] && bench.die(0).pu_code == first.pu[0];
    pass = pass && dropped && again;
    detail = format("errors on unmapped %d, read-only %d, unaligned %d; override %d, release %d; restart dropped %d, "
                    "trained again %d after %.2f us",
                    unmapped, read_only, unaligned, overridden, released, dropped, again, 0.01 * cycles);
    verdict("registers", pass, detail);
}

template <typename Case>
void guarded(const std::string &name, Case run)
{
    try {
        run();
    } catch (const std::exception &error) {
        ++not_run;
        verdict(name, false, std::string("could not run: ") + error.what());
    }
}

}

int main(int argc, char **argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: logic_tb STAND_IN_FOLDERS MEASURED_FOLDERS PENDING_LIST\n");
        return 2;
    }
    std::string stand_in = argv[1];
    std::string measured = argv[2];
    std::ifstream pending(argv[3]);
    if (!pending) {
        std::fprintf(stderr, "logic_tb: cannot read %s\n", argv[3]);
        return 2;
    }
    const std::string prefix = "logic_case_";
    for (std::string line; std::getline(pending, line);) {
        if (line.compare(0, prefix.size(), prefix) != 0)
            continue;
        std::string name = line.substr(prefix.size(), line.find(' ') - prefix.size());
        std::replace(name.begin(), name.end(), '_', ' ');
        listed.insert(name);
    }

    // logic on the ideal link
    guarded("zq end code", case_zq_end_code);
    guarded("prbs check at 127 phases", case_prbs_phases);
    guarded("fifo des_clk phases", case_fifo_phases);
    guarded("strobe bit offsets and marker", case_bit_offsets);
    guarded("two dies, unequal windows", case_two_dies);
    guarded("registers", case_registers);

    // logic on the link model, with the tables of the characterisation benches
    for (const char *name : {"tt", "ss", "ff"})
        guarded(std::string("normal ") + name, [&] { case_normal(measured, name); });
    guarded("two dies, model, unequal windows", [&] { case_unequal_windows(measured); });
    guarded("rzq open", [&] { case_rzq_open(measured); });
    guarded("dead strobe", [&] { case_dead_strobe(measured); });
    guarded("constant line 0", [&] { case_constant_line(measured, 0); });
    guarded("constant line 1", [&] { case_constant_line(measured, 1); });
    guarded("late transmitter", [&] { case_late_transmitter(measured); });
    guarded("fifo corner delays and dividers", [&] { case_fifo_corners(measured); });
    guarded("model strobe offsets", [&] { case_model_offsets(measured); });

    // logic on the link model, with stand-in tables beyond what the circuits give
    guarded("vref window window_top", [&] { case_window_end(stand_in, "window_top", true); });
    guarded("vref window window_bottom", [&] { case_window_end(stand_in, "window_bottom", false); });
    guarded("strobe threshold dqs_low", [&] { case_strobe_end(stand_in, "dqs_low", 0); });
    guarded("strobe threshold dqs_high", [&] { case_strobe_end(stand_in, "dqs_high", codes - 1); });

    for (const auto &name : listed) {
        if (!judged.count(name)) {
            std::printf("%-34s LIST  on the pending list but not a case\n", name.c_str());
            ++failures;
        }
    }

    std::printf("cases_not_run = %d\n", not_run);
    std::printf("failures = %d\n", failures);
    std::printf("listed_misses = %d\n", listed_misses);
    std::printf("cases = %d\n", cases);
    return not_run == 0 ? 0 : 1;
}
