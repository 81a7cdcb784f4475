#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <string>

#include "channel.hpp"

namespace {

void usage()
{
    std::fprintf(stderr, "usage: changen [--output FILE] [--sections N] [--set NAME=VALUE]... [--summary]\n");
}

}

int main(int argc, char **argv)
{
    changen::Design design;
    std::string output = "channel/chan_pkg.spice";
    bool summary = false;

    try {
        for (int i = 1; i < argc; ++i) {
            std::string option = argv[i];
            if (option == "--summary") {
                summary = true;
                continue;
            }
            if (i + 1 >= argc) {
                usage();
                return 2;
            }
            std::string value = argv[++i];
            if (option == "--output") {
                output = value;
            } else if (option == "--sections") {
                design.sections = std::stoi(value);
            } else if (option == "--set") {
                auto split = value.find('=');
                if (split == std::string::npos
                    || !changen::set_field(design, value.substr(0, split), std::stod(value.substr(split + 1)))) {
                    std::fprintf(stderr, "changen: cannot set '%s'\n", value.c_str());
                    return 2;
                }
            } else {
                usage();
                return 2;
            }
        }

        changen::Model model(design);

        std::ofstream out(output);
        if (!out) {
            std::fprintf(stderr, "changen: cannot write %s\n", output.c_str());
            return 1;
        }
        changen::write_netlist(out, model);
        out.close();
        if (!out) {
            std::fprintf(stderr, "changen: write to %s failed\n", output.c_str());
            return 1;
        }

        if (summary) {
            double skin_error = 0;
            for (double f : changen::log_spaced(design.skin_low, design.skin_high, 200)) {
                double want = design.skin * std::sqrt(f / design.skin_reference);
                skin_error = std::max(skin_error, std::fabs(model.skin.resistance_at(f) / want - 1));
            }
            double loss_error = 0;
            for (double f : changen::log_spaced(design.dielectric_low, design.dielectric_high, 200))
                loss_error = std::max(loss_error, std::fabs(model.dielectric.loss_tangent_at(f) / design.tan_delta - 1));
            std::printf("skin rise within %.1f%% of sqrt(f), loss tangent within %.1f%%, both over their bands\n",
                        100 * skin_error, 100 * loss_error);
            for (double f : {100e6, 400e6, 800e6, 1.6e9, 5e9}) {
                auto zc = model.characteristic_impedance(f);
                std::printf("%7.0f MHz  |Zc| %6.2f ohm  arg %6.1f deg  delay %6.1f ps  matched loss %5.2f dB  "
                            "R %6.2f ohm  Lint %5.2f nH  tand %.4f\n",
                            f / 1e6, std::abs(zc), std::arg(zc) * 57.29578, model.phase_delay(f) * 1e12,
                            model.loss_db(f), design.rdc + model.skin.resistance_at(f),
                            model.skin.inductance_at(f) * 1e9, model.dielectric.loss_tangent_at(f));
            }
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "changen: %s\n", error.what());
        return 1;
    }
    return 0;
}
