#pragma once

#include <istream>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tayra {

struct DeviceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Transistor {
    std::string name;
    std::string model;
    std::string drain, gate, source, body;
    double width_um = 0;
    double length_um = 0;
};

// four-terminal instances of one subcircuit, with '+' continuations joined
std::vector<Transistor> transistors(std::istream &netlist, const std::string &subcircuit);

// the transistors on this gate whose drain and source are the two nets, in either order
std::vector<Transistor> find_pair_side(const std::vector<Transistor> &all, const std::string &gate,
                                       const std::string &first, const std::string &second);

// devfind NETLIST SUBCKT GATE NET NET: one "name model width length" line a match; 0 found, 1 none, 2 error
int run(const std::vector<std::string> &arguments, std::ostream &out, std::ostream &err);

} // namespace tayra
