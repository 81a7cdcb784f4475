#include "check.hpp"
#include "corner.hpp"
#include "line.hpp"

#include <algorithm>
#include <climits>

using namespace tayra::model;

namespace {

// die 0 sends at pu 32 and pd 28, die 1 terminates and reads at the mid-level code
struct Bench {
    PrbsLogic *sender;
    PrbsLogic *receiver;
    Link link;

    Bench(const Corner &corner, const Hooks &hooks = {}, int vref_code = 41, int dqs_code = 30, int sender_pu = 32)
        : Bench(corner, hooks, new PrbsLogic(sender_pu, 28, 41, 30), new PrbsLogic(32, 28, vref_code, dqs_code))
    {
    }

    Bench(const Corner &corner, const Hooks &hooks, PrbsLogic *a, PrbsLogic *b)
        : sender(a), receiver(b), link(corner, std::unique_ptr<Logic>(a), std::unique_ptr<Logic>(b), quiet(), hooks)
    {
        link.run_until_ns(3000);
    }

    static Noise quiet()
    {
        Noise noise;
        noise.on = false;
        return noise;
    }
};

std::vector<bool> unpack(const std::vector<std::uint8_t> &bytes)
{
    std::vector<bool> bits;
    for (auto byte : bytes) {
        for (int i = 0; i < 8; ++i)
            bits.push_back((byte >> i) & 1);
    }
    return bits;
}

// position of the received bits in the sent bits, INT_MIN when they are not there
int lag(const std::vector<std::uint8_t> &sent, const std::vector<std::uint8_t> &received)
{
    auto tx = unpack(sent);
    auto rx = unpack(received);
    if (rx.size() < 200)
        return INT_MIN;
    std::vector<bool> tail(rx.begin() + 40, rx.end() - 40);
    auto found = std::search(tx.begin(), tx.end(), tail.begin(), tail.end());
    if (found == tx.end())
        return INT_MIN;
    return static_cast<int>(found - tx.begin()) - 40;
}

}

TEST(clean_link_delivers_every_bit)
{
    Bench bench(fixture::rectangles());
    for (int lane = 0; lane < lanes; ++lane) {
        LaneCount count = bench.link.count(1, lane);
        check::that(count.bits > 4000, "bits on lane " + std::to_string(lane));
        check::that(count.errors == 0, "errors on lane " + std::to_string(lane) + ": " + std::to_string(count.errors));
    }
    check::that(bench.link.count(0, 0).bits == 0, "the sender receives nothing");
    check::that(lag(bench.sender->sent, bench.receiver->received) != INT_MIN, "des_data carries the sent stream");
}

TEST(vref_below_the_zero_reads_ones)
{
    Bench bench(fixture::rectangles(), {}, 0);
    LaneCount count = bench.link.count(1, 0);
    check::that(count.errors > count.bits * 0.45 && count.errors < count.bits * 0.55, "about half the bits wrong");
}

TEST(divider_phase_moves_the_byte_by_two_bits)
{
    Hooks first, second;
    second.divider_phase[1] = 1;
    Bench zero(fixture::rectangles(), first);
    Bench one(fixture::rectangles(), second);
    int a = lag(zero.sender->sent, zero.receiver->received);
    int b = lag(one.sender->sent, one.receiver->received);
    check::that(a != INT_MIN && b != INT_MIN, "both aligned");
    check::that(((a - b) % 8 + 8) % 8 == 2 || ((b - a) % 8 + 8) % 8 == 2, "two bits apart: " + std::to_string(a) + " " + std::to_string(b));
}

TEST(data_delay_against_the_strobe_has_a_sign)
{
    // the slicers sample 735 ps after the launch, in a bit that spans 400 to 1025 ps
    Hooks late, early;
    late.dq_delay_ps[0] = 250;
    early.dq_delay_ps[0] = -350;
    Bench later(fixture::rectangles(), late);
    Bench earlier(fixture::rectangles(), early);
    check::that(later.link.count(1, 0).errors == 0, "data 250 ps late still sampled");
    LaneCount count = earlier.link.count(1, 0);
    check::that(count.errors > count.bits / 4, "data 350 ps early sampled in the next bit");
}

TEST(strobe_duty_moves_each_slicer_its_own_way)
{
    // code 0 gives +0.24 UI: clk_e samples at 660 ps and clk_o at 810 ps, and the DQ 300 ps late spans 700 to 1325 ps
    Hooks late;
    late.dq_delay_ps[0] = 300;
    Bench bench(fixture::rectangles(), late, 41, 0);
    LaneCount even = bench.link.count(1, 0, true);
    LaneCount odd = bench.link.count(1, 0, false);
    check::that(even.errors > even.bits / 4, "clk_e early, before the eye");
    check::that(odd.errors == 0 && odd.bits > 2000, "clk_o late, inside the eye");
}

TEST(both_neighbours_pull_the_ones)
{
    // each neighbour's zero pulls a one down by 0.2 V, so a one sits at 1.4 V under two of them
    Bench above(fixture::rectangles(0.8, 0.2), {}, 41);
    Bench below(fixture::rectangles(0.8, 0.2), {}, 36);
    LaneCount high = above.link.count(1, 0);
    check::that(high.errors > high.bits / 4, "tap 41 (1.403 V) above the pulled-down ones");
    check::that(below.link.count(1, 0).errors == 0, "tap 36 (1.353 V) between 1.0 and 1.4 V");
    check::that(below.link.count(1, 7).errors == 0, "the edge lane with its outer aggressor");
}

TEST(late_transmitter_moves_data_and_strobe)
{
    Hooks hooks;
    hooks.tx_delay_ps[0] = 1900;
    Bench bench(fixture::rectangles(), hooks);
    check::that(bench.link.count(1, 0).errors == 0, "no errors");
    check::that(bench.link.count(1, 0).bits > 4000, "bits arrive");
}

TEST(dead_strobe_and_constant_line)
{
    Hooks dead;
    dead.dead_strobe[0] = true;
    Bench quiet(fixture::rectangles(), dead, 41, 40);
    check::that(quiet.link.count(1, 0).bits == 0, "no strobe, no bits");
    check::that(quiet.receiver->received.empty(), "no des_clk");
    check::that(quiet.receiver->duty_seen.back(), "a pad held high reads as a long clk_e");

    Hooks constant;
    constant.constant_line[0] = 1;
    Bench ones(fixture::rectangles(), constant);
    check::that(ones.link.count(1, 0).errors == 0 && ones.link.count(1, 1).errors == 0, "the line's own bits are read");
    const auto &bytes = ones.receiver->received;
    check::that(bytes.size() > 100 && std::all_of(bytes.end() - 100, bytes.end(), [](auto byte) { return byte == 0xff; }),
                "des_data all ones");
    check::that(lag(ones.sender->sent, bytes) == INT_MIN, "no PRBS in it");
}

TEST(comparators_read_each_die_own_codes)
{
    // die 0's pull-up at code 20 is weak and die 1's at 32 is not
    Bench bench(fixture::rectangles(), {}, 41, 40, 20);
    check::that(bench.sender->zq_seen.back(), "die 0 steps up");
    check::that(!bench.receiver->zq_seen.back(), "die 1 holds");

    Hooks open;
    open.rzq_open[0] = true;
    Bench opened(fixture::rectangles(), open, 41, 40, 20);
    check::that(!opened.sender->zq_seen.back(), "open RZQ column on die 0");
}

TEST(duty_hi_follows_the_receiving_die_threshold)
{
    Bench low(fixture::rectangles(), {}, 41, 20);
    Bench high(fixture::rectangles(), {}, 41, 40);
    check::that(low.receiver->duty_seen.back(), "code 20, clk_e long");
    check::that(!high.receiver->duty_seen.back(), "code 40, clk_e short");
    check::that(high.receiver->duty_seen.front(), "starts from a pad held high");
    check::that(high.sender->duty_seen.back(), "the sending die sees no strobe");
}

namespace {

// the receiver's PrbsLogic, with its Vref code moved to 0 after a number of clk100 edges
class Moving : public Logic {
public:
    Moving(PrbsLogic *inner, int edges) : inner_(inner), edges_(edges) {}
    void eval(LogicPorts &p) override
    {
        inner_->eval(p);
        if (p.clk100 && !clk100_)
            ++seen_;
        clk100_ = p.clk100;
        if (seen_ > edges_)
            p.vref_code = 0;
    }

private:
    std::unique_ptr<PrbsLogic> inner_;
    int edges_;
    int seen_ = 0;
    bool clk100_ = false;
};

}

TEST(vref_ladder_settles_through_one_pole)
{
    // from code 41 (1.414 V) to code 0 (0.986 V) the ladder passes the zero level (1.0 V) after about 185 ns
    Noise quiet;
    quiet.on = false;
    Link link(fixture::rectangles(), std::make_unique<PrbsLogic>(32, 28, 41, 30),
              std::make_unique<Moving>(new PrbsLogic(32, 28, 41, 30), 100), quiet);
    link.run_until_ns(1005 + 150);
    check::that(link.count(1, 0).errors == 0, "no error 150 ns after the code change");
    link.run_until_ns(1005 + 400);
    check::that(link.count(1, 0).errors > 50, "errors once the ladder has moved");
}

int main()
{
    return check::run_all();
}
