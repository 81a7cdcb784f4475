#include "line.hpp"

#include <algorithm>
#include <cmath>

namespace tayra::model {

Pulse::Pulse(std::vector<double> values, double step_ps, double tail_v, double tail_ps)
    : values_(std::move(values)), step_ps_(step_ps), tail_v_(tail_v), tail_ps_(tail_ps)
{
    if (values_.size() < 2 || !(step_ps > 0))
        throw ModelError("pulse needs two samples and a positive step");
    if (!std::isfinite(tail_v) || !std::isfinite(tail_ps) || tail_ps < 0)
        throw ModelError("pulse tail is not finite");
    if (tail_ps == 0)
        tail_v_ = 0;
}

namespace {

// time constant of the table's last two UI, or zero when they do not decay
double decay_ps(const std::vector<double> &values, double step_ps)
{
    std::size_t span = static_cast<std::size_t>(std::lround(2 * ui_ps / step_ps));
    if (values.size() <= span + 1)
        throw ModelError("pulse shorter than the two UI its tail is fitted to");
    double last = values.back();
    double before = values[values.size() - 1 - span];
    double ratio = last / before;
    if (!std::isfinite(ratio) || !(ratio > 0 && ratio < 1))
        return 0;
    return -static_cast<double>(span) * step_ps / std::log(ratio);
}

}

Pulse settling_pulse(const std::vector<double> &values, double step_ps, double dc_v)
{
    Pulse table(values, step_ps);
    decay_ps(values, step_ps);

    // The table's sum once per UI changes with the phase, because its rising and falling edges differ, so the tail
    // is fitted at the phase of the main cursor's centre, where the slicers sample.
    double centre = pulse_centre_ps(values, step_ps);
    double first = centre - ui_ps * std::floor(centre / ui_ps);
    double sum = 0, after = first;
    for (; after <= table.length_ps(); after += ui_ps)
        sum += table.at(after);
    double missing = dc_v - sum;
    double delta = after - table.length_ps();
    if (!std::isfinite(missing))
        throw ModelError("pulse does not sum to a number");
    if (std::fabs(missing) < 1e-9)
        return table;

    // samples of tail_v · exp(-t / tau) at delta, delta + 1 UI, ... over tail_v
    auto samples = [&](double tau) { return std::exp(-delta / tau) / (1 - std::exp(-ui_ps / tau)); };

    // keep the last sample and stretch the decay to carry what is missing
    double last = values.back();
    double ratio = last != 0 ? missing / last : 0;
    double longest = 4 * table.length_ps();
    if (ratio > samples(ui_ps) && ratio < samples(longest)) {
        double low = ui_ps, high = longest;
        for (int i = 0; i < 100; ++i) {
            double middle = std::sqrt(low * high);
            (samples(middle) < ratio ? low : high) = middle;
        }
        return Pulse(values, step_ps, last, std::sqrt(low * high));
    }

    // a table that already overshoots its level, or whose last sample is too small to carry the rest, gets a short
    // correction that starts with a step
    double tau = std::max(decay_ps(values, step_ps), ui_ps);
    return Pulse(values, step_ps, missing / samples(tau), tau);
}

Pulse decaying_pulse(const std::vector<double> &values, double step_ps)
{
    double tau = decay_ps(values, step_ps);
    if (std::fabs(values.back()) < 1e-9)
        return Pulse(values, step_ps);
    return Pulse(values, step_ps, tau > 0 ? values.back() : 0.0, tau);
}

double Pulse::at(double t_ps) const
{
    if (t_ps < 0)
        return 0;
    double position = t_ps / step_ps_;
    std::size_t i = static_cast<std::size_t>(position);
    if (i + 1 >= values_.size())
        return tail_ps_ > 0 ? tail_v_ * std::exp(-(t_ps - length_ps()) / tail_ps_) : 0.0;
    double fraction = position - i;
    return values_[i] + (values_[i + 1] - values_[i]) * fraction;
}

Line::Line(const Pulse &victim, const Pulse &crosstalk, double one_v) : victim_(&victim), crosstalk_(&crosstalk), one_v_(one_v)
{
}

void Line::launch(double time_ps, double victim_depth, double aggressor_depth)
{
    if (victim_depth == 0 && aggressor_depth == 0)
        return;
    Slot slot{time_ps, victim_depth, aggressor_depth};
    auto place = slots_.end();
    while (place != slots_.begin() && std::prev(place)->time_ps > time_ps)
        --place;
    slots_.insert(place, slot);
}

double Line::level(double t_ps) const
{
    double v = one_v_;
    if (settled_victim_v_ != 0)
        v += settled_victim_v_ * std::exp(-(t_ps - settled_ps_) / victim_->tail_ps());
    if (settled_crosstalk_v_ != 0)
        v += settled_crosstalk_v_ * std::exp(-(t_ps - settled_ps_) / crosstalk_->tail_ps());
    auto after = slots_.end();
    if (!slots_.empty() && slots_.back().time_ps > t_ps)
        after = std::upper_bound(slots_.begin(), slots_.end(), t_ps, [](double t, const Slot &slot) { return t < slot.time_ps; });
    for (auto slot = std::make_reverse_iterator(after); slot != slots_.rend(); ++slot) {
        double age = t_ps - slot->time_ps;
        if (slot->victim_depth != 0)
            v += slot->victim_depth * victim_->at(age);
        if (slot->aggressor_depth != 0)
            v += slot->aggressor_depth * crosstalk_->at(age);
    }
    return v;
}

void Line::forget_before(double t_ps)
{
    double reach = std::max(victim_->length_ps(), crosstalk_->length_ps());
    double cutoff = t_ps - reach;
    if (slots_.empty() || slots_.front().time_ps >= cutoff)
        return;

    // Fold the tails of the forgotten slots into one decaying value each, taken at t_ps where every one of them is
    // past the table, so the cost stays flat. Later reads must not go before t_ps.
    double at = t_ps;
    if (settled_victim_v_ != 0)
        settled_victim_v_ *= std::exp(-(at - settled_ps_) / victim_->tail_ps());
    if (settled_crosstalk_v_ != 0)
        settled_crosstalk_v_ *= std::exp(-(at - settled_ps_) / crosstalk_->tail_ps());
    settled_ps_ = at;
    while (!slots_.empty() && slots_.front().time_ps < cutoff) {
        const Slot &slot = slots_.front();
        if (victim_->tail_ps() > 0)
            settled_victim_v_ += slot.victim_depth * victim_->at(at - slot.time_ps);
        if (crosstalk_->tail_ps() > 0)
            settled_crosstalk_v_ += slot.aggressor_depth * crosstalk_->at(at - slot.time_ps);
        slots_.pop_front();
    }

    // values far below a microvolt are dropped to avoid denormals
    if (std::fabs(settled_victim_v_) < 1e-12)
        settled_victim_v_ = 0;
    if (std::fabs(settled_crosstalk_v_) < 1e-12)
        settled_crosstalk_v_ = 0;
}

double pulse_centre_ps(const std::vector<double> &pulse, double step_ps)
{
    double largest = 0;
    for (double v : pulse)
        largest = std::max(largest, std::fabs(v));
    if (!(largest > 0))
        throw ModelError("pulse is flat");
    double weight = 0, moment = 0;
    for (std::size_t i = 0; i < pulse.size(); ++i) {
        if (std::fabs(pulse[i]) >= 0.5 * largest) {
            weight += 1;
            moment += i * step_ps;
        }
    }
    return moment / weight;
}

double strobe_delay_ps(const Corner &corner)
{
    // steady toggling strobe, a zero on every odd UI
    Pulse pulse(corner.strobe, corner.pulse_step_ps);
    const int span = static_cast<int>(pulse.length_ps() / ui_ps) + 40;
    std::vector<double> launches;
    for (int k = 1; k < span; k += 2)
        launches.push_back(k * ui_ps);
    auto level = [&](double t) {
        double v = corner.far_one_v;
        for (double launch : launches)
            v += pulse.at(t - launch);
        return v;
    };

    // settled part, after the pulse length
    double begin = pulse.length_ps() + 2 * ui_ps;
    double end = (span - 2) * ui_ps;
    double high = -1e9, low = 1e9;
    for (double t = begin; t < end; t += 1.0) {
        high = std::max(high, level(t));
        low = std::min(low, level(t));
    }
    double mid = 0.5 * (high + low);
    if (!(high - low > 0.05 * (corner.far_one_v - corner.far_zero_v)))
        throw ModelError("strobe pulse gives no swing");

    // each crossing against the edge nearest the delay the pulse centre suggests
    double guess = pulse_centre_ps(corner.strobe, corner.pulse_step_ps) - 0.5 * ui_ps;
    double sum = 0;
    int count = 0;
    double previous = level(begin);
    for (double t = begin + 1.0; t < end; t += 1.0) {
        double now = level(t);
        if ((previous - mid) * (now - mid) < 0) {
            double crossing = t - 1.0 + (mid - previous) / (now - previous);
            sum += crossing - ui_ps * std::round((crossing - guess) / ui_ps);
            ++count;
        }
        previous = now;
    }
    if (count < 4)
        throw ModelError("strobe crossings not found");
    return sum / count;
}

double sample_delay_ps(const Corner &corner, double strobe_delay, int dqs_vref_code, bool even)
{
    double duty = strobe_duty_ui(corner, dqs_vref_code);
    double split = (even ? -0.5 : 0.5) * duty * ui_ps;
    return 0.5 * ui_ps + strobe_delay + corner.clock_delay_ps + split + corner.aperture_ps - corner.data_delay_ps;
}

double clk_to_q_ps(const Corner &corner, double overdrive_mv)
{
    const auto &x = corner.overdrive_mv;
    const auto &y = corner.clk_to_q_ps;
    double od = std::max(std::fabs(overdrive_mv), 1e-6);
    std::size_t j = 1;
    if (od >= x.back())
        return y.back();
    while (j + 1 < x.size() && od > x[j])
        ++j;
    double slope = (y[j] - y[j - 1]) / (std::log(x[j]) - std::log(x[j - 1]));
    return y[j - 1] + slope * (std::log(od) - std::log(x[j - 1]));
}

}

namespace tayra::model {

PrbsLogic::PrbsLogic(int pu_code, int pd_code, int vref_code, int dqs_vref_code)
    : pu_code_(pu_code), pd_code_(pd_code), vref_code_(vref_code), dqs_vref_code_(dqs_vref_code)
{
}

void PrbsLogic::eval(LogicPorts &p)
{
    p.pu_code = static_cast<std::uint8_t>(pu_code_);
    p.pd_code = static_cast<std::uint8_t>(pd_code_);
    p.vref_code = static_cast<std::uint8_t>(vref_code_);
    p.dqs_vref_code = static_cast<std::uint8_t>(dqs_vref_code_);
    p.leg_en = 0x7f;
    p.mode = p.role ? mode_odt : mode_drive;

    if (p.clk200 && !clk200_ && !p.role) {
        std::uint8_t byte = 0;
        for (int i = 0; i < 8; ++i) {
            unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
            state_ = ((state_ << 1) | bit) & 0x7f;
            byte |= static_cast<std::uint8_t>(bit << i);
        }
        p.ser_data = byte;
        sent.push_back(byte);
    }
    if (p.clk100 && !clk100_) {
        zq_seen.push_back(p.zq_cmp);
        duty_seen.push_back(p.duty_hi);
    }
    if (p.des_clk && !des_clk_)
        received.push_back(p.des_data);
    p.zq_clk = p.clk100;
    p.duty_clk = p.clk100;
    clk200_ = p.clk200;
    clk100_ = p.clk100;
    des_clk_ = p.des_clk;
}

}
