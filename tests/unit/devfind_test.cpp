#include "../../tools/devfind/devices.hpp"
#include "check.hpp"

#include <sstream>

using tayra::DeviceError;
using tayra::Transistor;

namespace {

// two units of one pair side, drawn with source and drain swapped, and a neighbour on another gate
const char *flat = R"(* extracted
.subckt rx_frontend pad vref vdd vss
X0 xpreamp_mid_n pad xpreamp_tail1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X1 xpreamp_tail1 pad xpreamp_mid_n vss sky130_fd_pr__nfet_01v8_lvt
+ ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X2 xpreamp_mid_p vref xpreamp_tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3
C0 pad vss 1e-15
X4 vdd xpreamp_mid_n vss sky130_fd_pr__res_high_po_0p69 l=3.5
.ends rx_frontend
.subckt other a b
X9 a pad b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
)";

std::vector<Transistor> parse(const std::string &text, const std::string &subcircuit)
{
    std::istringstream stream(text);
    return tayra::transistors(stream, subcircuit);
}

check::Register finds_both_units("finds both units of a side, in either terminal order", [] {
    auto found = tayra::find_pair_side(parse(flat, "rx_frontend"), "pad", "xpreamp_mid_n", "xpreamp_tail1");
    check::that(found.size() == 2, "two units");
    check::that(found[0].name == "x0" && found[1].name == "x1", "names in netlist order");
    check::near(found[1].width_um, 5, 1e-9, "width from a continuation line");
    check::near(found[1].length_um, 0.3, 1e-9, "length");
    auto reversed = tayra::find_pair_side(parse(flat, "rx_frontend"), "pad", "xpreamp_tail1", "xpreamp_mid_n");
    check::that(reversed.size() == 2, "nets given in the other order");
});

check::Register keeps_sides_apart("keeps the two sides and other subcircuits apart", [] {
    auto other_side = tayra::find_pair_side(parse(flat, "rx_frontend"), "vref", "xpreamp_mid_p", "xpreamp_tail1");
    check::that(other_side.size() == 1 && other_side[0].name == "x2", "the vref side alone");
    check::near(other_side[0].width_um, 4.5, 1e-9, "its own width");
    auto wrong_drain = tayra::find_pair_side(parse(flat, "rx_frontend"), "pad", "xpreamp_mid_p", "xpreamp_tail1");
    check::that(wrong_drain.empty(), "no match on the other drain");
    auto elsewhere = tayra::find_pair_side(parse(flat, "other"), "pad", "a", "b");
    check::that(elsewhere.size() == 1 && elsewhere[0].name == "x9", "the other subcircuit's own device");
});

check::Register inline_comments("reads a device line with an inline comment", [] {
    auto found = parse(".subckt c a b\nX1 a g b b sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ sized for the ss corner\n"
                       "X2 a g b b sky130_fd_pr__nfet_01v8 w=3 l=0.15 ; same\n.ends\n", "c");
    check::that(found.size() == 2, "both parsed");
    check::near(found[0].width_um, 2, 1e-9, "first width");
    check::near(found[1].width_um, 3, 1e-9, "second width");
});

check::Register sizes_in_metres("reads sizes in metres and with a u suffix", [] {
    auto found = parse(".subckt c a b\nM1 a g b b nfet w=2e-6 l=1.5e-7\nM2 a g b b nfet w=2u l=0.15u\n.ends\n", "c");
    check::that(found.size() == 2, "both parsed");
    for (const Transistor &device : found) {
        check::near(device.width_um, 2, 1e-9, device.name + " width");
        check::near(device.length_um, 0.15, 1e-9, device.name + " length");
    }
});

check::Register refuses_garbled("refuses a missing subcircuit, a garbled size and a missing file", [] {
    bool thrown = false;
    try {
        parse(flat, "rx_level");
    } catch (const DeviceError &) {
        thrown = true;
    }
    check::that(thrown, "missing subcircuit");
    thrown = false;
    try {
        parse(".subckt c a b\nX1 a g b b sky130_fd_pr__nfet_01v8 w=five l=0.15\n.ends\n", "c");
    } catch (const DeviceError &) {
        thrown = true;
    }
    check::that(thrown, "garbled width");
    thrown = false;
    try {
        parse(".subckt c a b\nX1 a g b b sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n", "c");
    } catch (const DeviceError &) {
        thrown = true;
    }
    check::that(thrown, "no width");

    std::ostringstream out, err;
    check::that(tayra::run({"/nonexistent/netlist.spice", "c", "g", "a", "b"}, out, err) == 2, "missing file");
    check::that(tayra::run({"only", "three", "words"}, out, err) == 2, "wrong argument count");
});

check::Register exit_codes("exits 1 when nothing matches", [] {
    std::ostringstream out, err;
    check::that(tayra::run({"tests/cases/devfind/pair.spice", "rx_frontend", "vref", "xpreamp_mid_n", "xpreamp_tail1"}, out, err) == 1,
                "no such side");
    check::that(out.str().empty(), "nothing printed");
    std::ostringstream found, none;
    check::that(tayra::run({"tests/cases/devfind/pair.spice", "rx_frontend", "pad", "xpreamp_tail1", "xpreamp_mid_n"}, found, none) == 0,
                "found");
    check::that(found.str() == "x0 sky130_fd_pr__nfet_01v8_lvt 5 0.3\nx1 sky130_fd_pr__nfet_01v8_lvt 5 0.3\n", "printed lines: " + found.str());
});

} // namespace

int main() { return check::run_all(); }
