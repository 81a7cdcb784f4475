#include "stitch.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: lanestitch --quiet VECTOR --level V --out FILE SEGMENT...\n"
    "  SEGMENT is FILE,SHIFT,JOINT: a wrdata record, the seconds added to its time axis,\n"
    "  and the nominal time from which it supplies the joined record. Each joint after\n"
    "  the first is moved to the nearest middle between two crossings of the quiet vector.\n";

double number(const std::string &text)
{
    std::size_t used = 0;
    double value = std::stod(text, &used);
    if (used != text.size())
        throw std::invalid_argument("bad number " + text);
    return value;
}

}

int main(int argc, char **argv)
{
    std::string quiet, out;
    double level = 0;
    bool have_level = false;
    std::vector<std::string> specs;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string arg = argv[i];
            if (arg == "--help") {
                std::fputs(usage, stdout);
                return 0;
            } else if (arg == "--quiet" && i + 1 < argc) {
                quiet = argv[++i];
            } else if (arg == "--level" && i + 1 < argc) {
                level = number(argv[++i]);
                have_level = true;
            } else if (arg == "--out" && i + 1 < argc) {
                out = argv[++i];
            } else if (arg.rfind("--", 0) == 0) {
                throw std::invalid_argument("unknown option " + arg);
            } else {
                specs.push_back(arg);
            }
        }
        if (quiet.empty() || out.empty() || !have_level || specs.empty())
            throw std::invalid_argument("needs --quiet, --level, --out and at least one segment");

        std::vector<tayra::Segment> segments;
        for (const auto &spec : specs) {
            auto first = spec.find(',');
            auto second = spec.find(',', first == std::string::npos ? first : first + 1);
            if (first == std::string::npos || second == std::string::npos)
                throw std::invalid_argument("segment " + spec + " is not FILE,SHIFT,JOINT");
            tayra::Segment segment{tayra::Waves::read(spec.substr(0, first)), 0, 0};
            segment.shift = number(spec.substr(first + 1, second - first - 1));
            double nominal = number(spec.substr(second + 1));
            segment.joint = segments.empty() ? nominal : tayra::quiet_time(segment.waves, quiet, level, nominal, segment.shift);
            segments.push_back(std::move(segment));
        }

        std::string text = tayra::join(segments);
        std::ofstream file(out);
        file << text;
        if (!file)
            throw std::runtime_error("cannot write " + out);
        for (const auto &segment : segments)
            std::cerr << "lanestitch: joint at " << segment.joint * 1e9 << " ns\n";
    } catch (const std::exception &error) {
        std::cerr << "lanestitch: " << error.what() << "\n" << usage;
        return 1;
    }
    return 0;
}
