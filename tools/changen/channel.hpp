#pragma once

#include <complex>
#include <ostream>
#include <string>

#include "fit.hpp"

namespace changen {

// whole-trace values, split evenly over the sections
struct Design {
    // magnitude of the characteristic impedance and phase delay at the design frequency
    double z0 = 40.0;
    double delay = 465e-12;
    double design_frequency = 800e6;
    int sections = 14;

    double rdc = 1.2;
    double skin = 37.1;
    double skin_reference = 1e9;
    double skin_low = 30e6;
    double skin_high = 20e9;
    int skin_cells = 4;

    double tan_delta = 0.02;
    double dielectric_reference = 1e9;
    double dielectric_low = 100e6;
    double dielectric_high = 20e9;
    int dielectric_branches = 3;

    double inductive_coupling = 0.35;
    double inductive_coupling_far = 0.15;
    double capacitive_coupling = 0.12;

    double pad_capacitance = 200e-15;
    double bond_inductance = 1e-9;
    double bond_resistance = 0.1;
    double bond_coupling = 0.5;
    double bond_coupling_far = 0.3;
};

// by name from the command line, false for an unknown name
bool set_field(Design &design, const std::string &name, double value);

struct Model {
    Design design;
    SkinCells skin;
    DielectricBranches dielectric;

    // whole-trace external inductance, and self capacitance at the dielectric reference
    double inductance = 0;
    double capacitance = 0;

    explicit Model(const Design &design);

    // isolated line with its neighbours held at ref
    std::complex<double> series_impedance(double frequency) const;
    std::complex<double> shunt_admittance(double frequency) const;
    std::complex<double> characteristic_impedance(double frequency) const;
    double loss_db(double frequency) const; // matched line
    double phase_delay(double frequency) const;

private:
    void solve_line();
};

void write_netlist(std::ostream &out, const Model &model);

}
