#include "taps.hpp"

#include <cmath>
#include <functional>
#include <iomanip>
#include <map>
#include <sstream>

#include "../common/text.hpp"

namespace tayra {

namespace {

std::string where(const std::string &origin, std::size_t line)
{
    return origin + ":" + std::to_string(line) + ": ";
}

}

std::vector<Tap> parse_taps(const std::string &text, const std::string &origin)
{
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line))
        throw TapError(origin + ": empty");

    // header
    std::vector<std::string> names;
    std::istringstream header(line);
    for (std::string name; header >> name;)
        names.push_back(name);
    std::map<std::string, std::size_t> column;
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (!column.emplace(names[i], i).second)
            throw TapError(origin + ": column " + std::to_string(i + 1) + " repeats an earlier name");
    }
    for (const char *needed : {"code", "vref", "vddq"}) {
        if (!column.count(needed))
            throw TapError(origin + ": no column " + needed);
    }

    // rows
    std::vector<Tap> taps(tap_codes);
    std::vector<bool> seen(tap_codes, false);
    int found = 0;
    std::size_t number = 1;
    while (std::getline(lines, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        std::vector<double> values;
        for (std::string field; row >> field;) {
            double value = 0;
            if (!to_number(field, value))
                throw TapError(where(origin, number) + "field " + std::to_string(values.size() + 1) + " is not a number");
            values.push_back(value);
        }
        if (values.size() != names.size())
            throw TapError(where(origin, number) + std::to_string(values.size()) + " fields under " +
                           std::to_string(names.size()) + " columns");

        double code = values[column["code"]];
        if (code != std::round(code) || code < 0 || code >= tap_codes)
            throw TapError(where(origin, number) + "code is not a whole number from 0 to 63");
        int index = static_cast<int>(code);
        if (seen[index])
            throw TapError(where(origin, number) + "code " + std::to_string(index) + " appears twice");
        double vddq = values[column["vddq"]];
        if (!(vddq > 0))
            throw TapError(where(origin, number) + "vddq is not positive");
        seen[index] = true;
        taps[index] = {values[column["vref"]], vddq};
        ++found;
    }

    if (found != tap_codes)
        throw TapError(origin + ": " + std::to_string(found) + " of 64 codes found");
    return taps;
}

std::vector<Tap> read_taps(const std::string &path)
{
    return parse_taps(read_text<TapError>(path), path);
}

LadderFigures ladder_figures(const std::vector<Tap> &taps)
{
    if (taps.size() != static_cast<std::size_t>(tap_codes))
        throw TapError(std::to_string(taps.size()) + " of 64 codes given");

    LadderFigures figures;
    figures.codes = static_cast<int>(taps.size());
    figures.low_pct = 100 * taps.front().vref / taps.front().vddq;
    figures.high_pct = 100 * taps.back().vref / taps.back().vddq;
    figures.step_max_mv = -HUGE_VAL;
    figures.step_min_mv = HUGE_VAL;
    for (std::size_t i = 1; i < taps.size(); ++i) {
        double step = 1e3 * (taps[i].vref - taps[i - 1].vref);
        figures.step_max_mv = std::fmax(figures.step_max_mv, step);
        figures.step_min_mv = std::fmin(figures.step_min_mv, step);
    }
    return figures;
}

int nearest_code(const std::vector<Tap> &taps, double level)
{
    if (taps.empty())
        throw TapError("no taps");
    int best = 0;
    for (std::size_t i = 1; i < taps.size(); ++i) {
        if (std::fabs(taps[i].vref - level) < std::fabs(taps[best].vref - level))
            best = static_cast<int>(i);
    }
    return best;
}

Arguments parse_arguments(const std::vector<std::string> &words, const char *run_folder)
{
    Arguments arguments;
    bool named = false;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i] == "--nearest") {
            double level = 0;
            if (i + 1 == words.size() || !to_number(words[i + 1], level))
                throw TapError("--nearest needs a level in volts");
            arguments.nearest = level;
            ++i;
        } else if (!named && !words[i].empty() && words[i].front() != '-') {
            arguments.table = words[i];
            named = true;
        } else {
            throw TapError("usage: vrefsteps [TABLE] [--nearest VOLTS]");
        }
    }

    if (!named) {
        if (!run_folder || !*run_folder)
            throw TapError("no table given and SIGNOFF_DIR is not set");
        arguments.table = std::string(run_folder) + "/vref.dat";
    }
    return arguments;
}

namespace {

int report(const std::function<std::vector<Tap>()> &load, std::optional<double> nearest, std::ostream &out,
           std::ostream &err)
{
    LadderFigures figures;
    int code = 0;
    try {
        auto taps = load();
        figures = ladder_figures(taps);
        if (nearest)
            code = nearest_code(taps, *nearest);
    } catch (const TapError &error) {
        err << "vrefsteps: " << error.what() << "\n";
        return 1;
    }

    std::ostringstream lines;
    lines << std::fixed << std::setprecision(4) << "codes = " << figures.codes << "\n"
          << "low_pct = " << figures.low_pct << "\n"
          << "high_pct = " << figures.high_pct << "\n"
          << "step_max_mv = " << figures.step_max_mv << "\n"
          << "step_min_mv = " << figures.step_min_mv << "\n";
    if (nearest)
        lines << "nearest_code = " << code << "\n";
    out << lines.str();
    return 0;
}

}

int report_text(const std::string &text, const std::string &origin, std::ostream &out, std::ostream &err,
                std::optional<double> nearest)
{
    return report([&] { return parse_taps(text, origin); }, nearest, out, err);
}

int report_file(const std::string &path, std::ostream &out, std::ostream &err, std::optional<double> nearest)
{
    return report([&] { return read_taps(path); }, nearest, out, err);
}

}
