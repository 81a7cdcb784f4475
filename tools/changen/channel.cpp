#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <vector>

namespace changen {

namespace {

constexpr double two_pi = 6.283185307179586;

// port suffixes in port order, the victim in the middle
const char *const conductors[] = {"1", "0", "2"};

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string node(int conductor, int index, int sections)
{
    std::string name = conductors[conductor];
    if (index == 0)
        return "a" + name;
    if (index == sections)
        return "b" + name;
    return "n" + name + "_" + std::to_string(index);
}

void check(const Design &design)
{
    if (design.sections < 1 || design.skin_cells < 1 || design.dielectric_branches < 1)
        throw std::invalid_argument("sections, skin cells and dielectric branches must be at least 1");
    if (!(design.z0 > 0 && design.delay > 0 && design.rdc > 0 && design.skin > 0 && design.tan_delta >= 0))
        throw std::invalid_argument("impedance, delay, resistance and skin must be positive");
    double kl = design.inductive_coupling;
    double kf = design.inductive_coupling_far;
    double lowest = 1 + kf / 2 - std::sqrt(kf * kf / 4 + 2 * kl * kl);
    if (!(kl >= 0 && kf >= 0 && 1 - kf > 0 && lowest > 0))
        throw std::invalid_argument("inductive coupling gives no passive inductance matrix");
    double kb = design.bond_coupling;
    double kbf = design.bond_coupling_far;
    if (!(1 + kbf / 2 - std::sqrt(kbf * kbf / 4 + 2 * kb * kb) > 0))
        throw std::invalid_argument("bond wire coupling gives no passive inductance matrix");
    if (!(design.capacitive_coupling >= 0 && design.capacitive_coupling < 0.5))
        throw std::invalid_argument("capacitive coupling must lie in [0, 0.5)");
}

// a capacitor with its dielectric-loss branches
void write_capacitor(std::ostream &out, const std::string &name, const std::string &plus, const std::string &minus,
                     double value, const DielectricBranches &dielectric)
{
    out << "c" << name << " " << plus << " " << minus << " " << number(value * dielectric.direct) << "\n";
    for (std::size_t k = 0; k < dielectric.capacitance.size(); ++k) {
        std::string middle = "d" + name + "_" + std::to_string(k + 1);
        out << "rd" << name << "_" << k + 1 << " " << plus << " " << middle << " "
            << number(dielectric.resistance[k] / value) << "\n";
        out << "cd" << name << "_" << k + 1 << " " << middle << " " << minus << " "
            << number(dielectric.capacitance[k] * value) << "\n";
    }
}

void write_trace(std::ostream &out, const Model &model)
{
    const Design &d = model.design;
    int n = d.sections;
    double inductance = model.inductance / n;
    double resistance = d.rdc / n;
    double self = model.capacitance / n;
    double coupling = d.capacitive_coupling * self;
    double ground_outer = self - coupling;
    double ground_victim = self - 2 * coupling;

    out << ".subckt chan_trace a1 a0 a2 b1 b0 b2 ref\n";

    for (int i = 1; i <= n; ++i) {
        out << "\n* section " << i << "\n";
        for (int c = 0; c < 3; ++c) {
            std::string tag = std::string(conductors[c]) + "_" + std::to_string(i);
            std::string from = node(c, i - 1, n);
            std::string to = node(c, i, n);
            std::string after_l = "x" + tag + "_l";
            std::string chain = "x" + tag + "_r";
            out << "l" << tag << " " << from << " " << after_l << " " << number(inductance) << "\n";
            out << "r" << tag << " " << after_l << " " << chain << " " << number(resistance) << "\n";
            for (std::size_t k = 0; k < model.skin.resistance.size(); ++k) {
                bool last = k + 1 == model.skin.resistance.size();
                std::string next = last ? to : "x" + tag + "_" + std::to_string(k + 1);
                out << "rs" << tag << "_" << k + 1 << " " << chain << " " << next << " "
                    << number(model.skin.resistance[k] / n) << "\n";
                out << "ls" << tag << "_" << k + 1 << " " << chain << " " << next << " "
                    << number(model.skin.inductance[k] / n) << "\n";
                chain = next;
            }
        }
        std::string index = std::to_string(i);
        out << "k10_" << index << " l1_" << index << " l0_" << index << " " << number(d.inductive_coupling) << "\n";
        out << "k02_" << index << " l0_" << index << " l2_" << index << " " << number(d.inductive_coupling) << "\n";
        if (d.inductive_coupling_far > 0)
            out << "k12_" << index << " l1_" << index << " l2_" << index << " " << number(d.inductive_coupling_far) << "\n";
    }

    // dielectric branches sit on the ground capacitors only, because on the coupling capacitors
    // they cost a fifth more transient time for 0.09 dB of odd-mode loss at 800 MHz
    out << "\n* shunt capacitance, halved at the ends\n";
    for (int j = 0; j <= n; ++j) {
        double share = (j == 0 || j == n) ? 0.5 : 1.0;
        std::string index = std::to_string(j);
        write_capacitor(out, "g1_" + index, node(0, j, n), "ref", share * ground_outer, model.dielectric);
        write_capacitor(out, "g0_" + index, node(1, j, n), "ref", share * ground_victim, model.dielectric);
        write_capacitor(out, "g2_" + index, node(2, j, n), "ref", share * ground_outer, model.dielectric);
        if (coupling > 0) {
            out << "cm10_" << index << " " << node(0, j, n) << " " << node(1, j, n) << " " << number(share * coupling) << "\n";
            out << "cm02_" << index << " " << node(1, j, n) << " " << node(2, j, n) << " " << number(share * coupling) << "\n";
        }
    }

    out << ".ends chan_trace\n";
}

void write_package(std::ostream &out, const Design &d)
{
    out << ".subckt chan_pkg pa1 pa0 pa2 pb1 pb0 pb2 ref\n";
    for (const char *end : {"a", "b"}) {
        out << "\n* " << end << "-end pads and bond wires\n";
        for (const char *c : conductors) {
            std::string pad = std::string("p") + end + c;
            std::string tag = std::string(end) + c;
            out << "cpad_" << tag << " " << pad << " ref " << number(d.pad_capacitance) << "\n";
            out << "lbond_" << tag << " " << pad << " w" << tag << " " << number(d.bond_inductance) << "\n";
            out << "rbond_" << tag << " w" << tag << " t" << tag << " " << number(d.bond_resistance) << "\n";
        }
        out << "kbond_" << end << "10 lbond_" << end << "1 lbond_" << end << "0 " << number(d.bond_coupling) << "\n";
        out << "kbond_" << end << "02 lbond_" << end << "0 lbond_" << end << "2 " << number(d.bond_coupling) << "\n";
        if (d.bond_coupling_far > 0)
            out << "kbond_" << end << "12 lbond_" << end << "1 lbond_" << end << "2 " << number(d.bond_coupling_far) << "\n";
    }
    out << "\nxtrace ta1 ta0 ta2 tb1 tb0 tb2 ref chan_trace\n";
    out << ".ends chan_pkg\n";
}

}

bool set_field(Design &design, const std::string &name, double value)
{
    const std::map<std::string, double *> reals = {
        {"z0", &design.z0},
        {"delay", &design.delay},
        {"design_frequency", &design.design_frequency},
        {"rdc", &design.rdc},
        {"skin", &design.skin},
        {"skin_low", &design.skin_low},
        {"skin_high", &design.skin_high},
        {"tan_delta", &design.tan_delta},
        {"dielectric_low", &design.dielectric_low},
        {"dielectric_high", &design.dielectric_high},
        {"inductive_coupling", &design.inductive_coupling},
        {"inductive_coupling_far", &design.inductive_coupling_far},
        {"capacitive_coupling", &design.capacitive_coupling},
        {"pad_capacitance", &design.pad_capacitance},
        {"bond_inductance", &design.bond_inductance},
        {"bond_resistance", &design.bond_resistance},
        {"bond_coupling", &design.bond_coupling},
        {"bond_coupling_far", &design.bond_coupling_far},
    };
    const std::map<std::string, int *> counts = {
        {"sections", &design.sections},
        {"skin_cells", &design.skin_cells},
        {"dielectric_branches", &design.dielectric_branches},
    };
    if (auto real = reals.find(name); real != reals.end()) {
        *real->second = value;
        return true;
    }
    if (auto count = counts.find(name); count != counts.end()) {
        if (value != std::floor(value))
            return false;
        *count->second = static_cast<int>(value);
        return true;
    }
    return false;
}

Model::Model(const Design &d)
    : design(d)
{
    check(design);
    skin = fit_skin(design.skin, design.skin_reference, design.skin_low, design.skin_high, design.skin_cells);
    dielectric = fit_dielectric(design.tan_delta, design.dielectric_reference, design.dielectric_low,
                                design.dielectric_high, design.dielectric_branches);
    solve_line();
}

// Newton steps on log L and log C until |Zc| and the phase delay meet z0 and delay
void Model::solve_line()
{
    double f = design.design_frequency;
    double omega = two_pi * f;
    auto error = [&](double log_l, double log_c, double out[2]) {
        inductance = std::exp(log_l);
        capacitance = std::exp(log_c);
        auto gamma = std::sqrt(series_impedance(f) * shunt_admittance(f));
        out[0] = std::log(std::abs(characteristic_impedance(f)) / design.z0);
        out[1] = std::log(gamma.imag() / (omega * design.delay));
    };

    double log_l = std::log(design.z0 * design.delay);
    double log_c = std::log(design.delay / design.z0);
    const double step = 1e-6;
    for (int iteration = 0; iteration < 60; ++iteration) {
        double e[2], el[2], ec[2];
        error(log_l, log_c, e);
        if (std::fabs(e[0]) < 1e-12 && std::fabs(e[1]) < 1e-12)
            break;
        error(log_l + step, log_c, el);
        error(log_l, log_c + step, ec);
        double a = (el[0] - e[0]) / step, b = (ec[0] - e[0]) / step;
        double c = (el[1] - e[1]) / step, d = (ec[1] - e[1]) / step;
        double det = a * d - b * c;
        if (!(std::fabs(det) > 1e-12))
            throw std::runtime_error("line solve: singular step");
        double dl = (d * e[0] - b * e[1]) / det;
        double dc = (a * e[1] - c * e[0]) / det;
        double largest = std::max(std::fabs(dl), std::fabs(dc));
        double scale = largest > 0.5 ? 0.5 / largest : 1.0;
        log_l -= scale * dl;
        log_c -= scale * dc;
    }

    double e[2];
    error(log_l, log_c, e);
    if (!(std::fabs(e[0]) < 1e-9 && std::fabs(e[1]) < 1e-9))
        throw std::runtime_error("line solve: no external inductance meets z0 and delay with this skin loss");
}

std::complex<double> Model::series_impedance(double frequency) const
{
    double omega = two_pi * frequency;
    std::complex<double> z(design.rdc, omega * inductance);
    for (std::size_t k = 0; k < skin.resistance.size(); ++k) {
        std::complex<double> jwl(0, omega * skin.inductance[k]);
        z += skin.resistance[k] * jwl / (skin.resistance[k] + jwl);
    }
    return z;
}

std::complex<double> Model::shunt_admittance(double frequency) const
{
    double omega = two_pi * frequency;
    std::complex<double> y(0, omega * dielectric.direct);
    for (std::size_t k = 0; k < dielectric.capacitance.size(); ++k) {
        std::complex<double> branch(dielectric.resistance[k], -1.0 / (omega * dielectric.capacitance[k]));
        y += 1.0 / branch;
    }
    return y * capacitance;
}

std::complex<double> Model::characteristic_impedance(double frequency) const
{
    return std::sqrt(series_impedance(frequency) / shunt_admittance(frequency));
}

double Model::loss_db(double frequency) const
{
    auto gamma = std::sqrt(series_impedance(frequency) * shunt_admittance(frequency));
    return 20.0 / std::log(10.0) * gamma.real();
}

double Model::phase_delay(double frequency) const
{
    auto gamma = std::sqrt(series_impedance(frequency) * shunt_admittance(frequency));
    return gamma.imag() / (two_pi * frequency);
}

void write_netlist(std::ostream &out, const Model &model)
{
    const Design &d = model.design;
    out << "* generated by tools/changen, do not edit\n";
    out << "* regenerate with: make channel\n";
    out << "* |zc| " << number(d.z0) << " ohm and delay " << number(d.delay * 1e12) << " ps at "
        << number(d.design_frequency / 1e6) << " MHz, " << d.sections << " sections\n";
    double high_capacitance = model.capacitance * model.dielectric.direct;
    out << "* high-frequency limit " << number(std::sqrt(model.inductance / high_capacitance)) << " ohm and "
        << number(std::sqrt(model.inductance * high_capacitance) * 1e12) << " ps\n";
    out << "* rdc " << number(d.rdc) << " ohm, skin " << number(d.skin) << " ohm at " << number(d.skin_reference / 1e9)
        << " GHz, tan delta " << number(d.tan_delta) << "\n";
    out << "* coupling kl " << number(d.inductive_coupling) << " kc " << number(d.capacitive_coupling)
        << ", bond wires " << number(d.bond_inductance * 1e9) << " nH k " << number(d.bond_coupling) << "\n";
    out << "\n";
    write_trace(out, model);
    out << "\n";
    write_package(out, d);
}

}
