#pragma once

#include "tayra_model.hpp"

#include <deque>
#include <vector>

namespace tayra::model {

// a table of samples, extended past its end by tail_v · exp(-(t - end) / tail_ps) when tail_ps is positive
class Pulse {
public:
    Pulse(std::vector<double> values, double step_ps, double tail_v = 0, double tail_ps = 0);
    double at(double t_ps) const;
    double length_ps() const { return (values_.size() - 1) * step_ps_; }
    double tail_v() const { return tail_v_; }
    double tail_ps() const { return tail_ps_; }

private:
    std::vector<double> values_;
    double step_ps_;
    double tail_v_, tail_ps_;
};

// pulse whose samples taken once per UI sum to dc_v, the table's last sample decaying to zero
Pulse settling_pulse(const std::vector<double> &values, double step_ps, double dc_v);

// pulse whose tail follows the decay of its last two UI
Pulse decaying_pulse(const std::vector<double> &values, double step_ps);

// one DQ's far pad as the sum of the pulses of its own zeros and its neighbours' zeros
class Line {
public:
    Line(const Pulse &victim, const Pulse &crosstalk, double one_v);
    void launch(double time_ps, double victim_depth, double aggressor_depth);
    double level(double t_ps) const;
    void forget_before(double t_ps);

private:
    struct Slot {
        double time_ps;
        double victim_depth;
        double aggressor_depth;
    };
    const Pulse *victim_;
    const Pulse *crosstalk_;
    double one_v_;
    std::deque<Slot> slots_;

    // tails of the slots already forgotten, as their values at settled_ps
    double settled_ps_ = 0;
    double settled_victim_v_ = 0;
    double settled_crosstalk_v_ = 0;
};

// middle of the part of a pulse beyond half its largest deviation
double pulse_centre_ps(const std::vector<double> &pulse, double step_ps);

// far-pad strobe crossing at its mid level after its launching edge, mean of rise and fall
double strobe_delay_ps(const Corner &corner);

// pad time sampled by a slicer after the launch of its bit
double sample_delay_ps(const Corner &corner, double strobe_delay, int dqs_vref_code, bool even);

// clock to output of the slicer at an overdrive, log-linear and extrapolated below the table
double clk_to_q_ps(const Corner &corner, double overdrive_mv);

}

namespace tayra::model {

// stand-in for tayra_logic, role 0 sending PRBS7 at fixed codes and role 1 terminating and keeping what it receives
class PrbsLogic : public Logic {
public:
    PrbsLogic(int pu_code, int pd_code, int vref_code, int dqs_vref_code);
    void eval(LogicPorts &ports) override;

    std::vector<std::uint8_t> received;
    std::vector<std::uint8_t> sent;
    std::vector<bool> zq_seen, duty_seen;

private:
    int pu_code_, pd_code_, vref_code_, dqs_vref_code_;
    unsigned state_ = 0x7f;
    bool clk200_ = false, clk100_ = false, des_clk_ = false;
};

}
