#include "legtable.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace tayra {

namespace {

std::string read_text(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw LegTableError("cannot open " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> words(const std::string &line)
{
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string word;
    while (in >> word)
        out.push_back(word);
    return out;
}

double number(const std::string &field, const std::string &where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(field, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used == 0 || used != field.size() || !std::isfinite(value))
        throw LegTableError(where + ": bad number '" + field + "'");
    return value;
}

int code_of(double value, const std::string &where)
{
    double rounded = std::round(value);
    if (std::fabs(value - rounded) > 1e-6 || rounded < 0 || rounded >= leg_codes)
        throw LegTableError(where + ": code out of range");
    return static_cast<int>(rounded);
}

bool blank(const std::string &line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

void check_header(const std::string &line, const std::vector<std::string> &want, const std::string &origin)
{
    if (words(line) != want) {
        std::string names;
        for (const auto &name : want)
            names += " " + name;
        throw LegTableError(origin + ": header is not" + names);
    }
}

void check_ohms(const std::vector<double> &ohm)
{
    if (ohm.size() != static_cast<std::size_t>(leg_codes))
        throw LegTableError("table does not hold 64 codes");
    for (double value : ohm) {
        if (!(value > 0) || !std::isfinite(value))
            throw LegTableError("table holds a resistance that is not positive");
    }
}

LegPick finish(LegPick pick, const std::vector<double> &ohm, const char *side)
{
    if (pick.code < 0)
        throw LegTableError(std::string("no code on the ") + side + " side of the target");
    pick.ohm = ohm[pick.code];
    pick.spare_low = pick.code;
    pick.spare_high = static_cast<int>(ohm.size()) - 1 - pick.code;
    return pick;
}

}

LegTable parse_leg_table(const std::string &text, const std::string &origin)
{
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line))
        throw LegTableError(origin + ": empty");
    check_header(line, {"code", "pu_ohm", "pd_ohm"}, origin);

    LegTable table;
    table.pu_ohm.assign(leg_codes, 0.0);
    table.pd_ohm.assign(leg_codes, 0.0);
    std::vector<bool> seen(leg_codes, false);
    std::size_t number_of_line = 1;
    while (std::getline(lines, line)) {
        ++number_of_line;
        if (blank(line))
            continue;
        std::string where = origin + ":" + std::to_string(number_of_line);
        auto fields = words(line);
        if (fields.size() != 3)
            throw LegTableError(where + ": expected three columns");
        int code = code_of(number(fields[0], where), where);
        if (seen[code])
            throw LegTableError(where + ": code " + std::to_string(code) + " appears twice");
        seen[code] = true;
        table.pu_ohm[code] = number(fields[1], where);
        table.pd_ohm[code] = number(fields[2], where);
    }
    if (std::find(seen.begin(), seen.end(), false) != seen.end())
        throw LegTableError(origin + ": not every code from 0 to 63 is present");
    check_ohms(table.pu_ohm);
    check_ohms(table.pd_ohm);
    return table;
}

LegTable read_leg_table(const std::string &path)
{
    return parse_leg_table(read_text(path), path);
}

DriverCodes parse_driver_codes(const std::string &text, const std::string &origin)
{
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line))
        throw LegTableError(origin + ": empty");
    check_header(line, {"drv_code", "pu_code", "pd_code"}, origin);

    DriverCodes codes;
    int rows = 0;
    std::size_t number_of_line = 1;
    while (std::getline(lines, line)) {
        ++number_of_line;
        if (blank(line))
            continue;
        std::string where = origin + ":" + std::to_string(number_of_line);
        auto fields = words(line);
        if (fields.size() != 3)
            throw LegTableError(where + ": expected three columns");
        number(fields[0], where);
        codes.pu_code = code_of(number(fields[1], where), where);
        codes.pd_code = code_of(number(fields[2], where), where);
        ++rows;
    }
    if (rows != 1)
        throw LegTableError(origin + ": expected exactly one row");
    return codes;
}

DriverCodes read_driver_codes(const std::string &path)
{
    return parse_driver_codes(read_text(path), path);
}

LegPick pick_stronger(const std::vector<double> &ohm, double target)
{
    check_ohms(ohm);
    LegPick pick;
    for (int code = 0; code < static_cast<int>(ohm.size()); ++code) {
        if (ohm[code] <= target && (pick.code < 0 || ohm[code] > ohm[pick.code]))
            pick.code = code;
    }
    return finish(pick, ohm, "strong");
}

LegPick pick_weaker(const std::vector<double> &ohm, double target)
{
    check_ohms(ohm);
    LegPick pick;
    for (int code = 0; code < static_cast<int>(ohm.size()); ++code) {
        if (ohm[code] >= target && (pick.code < 0 || ohm[code] < ohm[pick.code]))
            pick.code = code;
    }
    return finish(pick, ohm, "weak");
}

double step_pct(const std::vector<double> &ohm)
{
    check_ohms(ohm);
    double worst = 0;
    for (std::size_t code = 0; code + 1 < ohm.size(); ++code) {
        double lower = 1.0 / ohm[code];
        double upper = 1.0 / ohm[code + 1];
        worst = std::max(worst, std::fabs(upper - lower) / std::min(lower, upper));
    }
    return 100.0 * worst;
}

double span(const std::vector<double> &ohm)
{
    check_ohms(ohm);
    return ohm.front() / ohm.back();
}

}
