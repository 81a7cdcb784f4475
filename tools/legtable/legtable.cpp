#include "legtable.hpp"

#include <algorithm>
#include <cmath>

#include "../common/text.hpp"

namespace tayra {

namespace {

int code_of(double value, const std::string &where)
{
    double rounded = std::round(value);
    if (std::fabs(value - rounded) > 1e-6 || rounded < 0 || rounded >= leg_codes)
        throw LegTableError(where + ": code out of range");
    return static_cast<int>(rounded);
}

void check_header(const TextTable &table, const std::vector<std::string> &want, const std::string &origin)
{
    if (table.header != want) {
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
    auto rows = parse_text_table<LegTableError>(text, origin);
    check_header(rows, {"code", "pu_ohm", "pd_ohm"}, origin);

    LegTable table;
    table.pu_ohm.assign(leg_codes, 0.0);
    table.pd_ohm.assign(leg_codes, 0.0);
    std::vector<bool> seen(leg_codes, false);
    for (const auto &row : rows.rows) {
        int code = code_of(number<LegTableError>(row.fields[0], row.where), row.where);
        if (seen[code])
            throw LegTableError(row.where + ": code " + std::to_string(code) + " appears twice");
        seen[code] = true;
        table.pu_ohm[code] = number<LegTableError>(row.fields[1], row.where);
        table.pd_ohm[code] = number<LegTableError>(row.fields[2], row.where);
    }
    if (std::find(seen.begin(), seen.end(), false) != seen.end())
        throw LegTableError(origin + ": not every code from 0 to 63 is present");
    check_ohms(table.pu_ohm);
    check_ohms(table.pd_ohm);
    return table;
}

LegTable read_leg_table(const std::string &path)
{
    return parse_leg_table(read_text<LegTableError>(path), path);
}

DriverCodes parse_driver_codes(const std::string &text, const std::string &origin)
{
    auto rows = parse_text_table<LegTableError>(text, origin);
    check_header(rows, {"drv_code", "pu_code", "pd_code"}, origin);
    if (rows.rows.size() != 1)
        throw LegTableError(origin + ": expected exactly one row");

    DriverCodes codes;
    const auto &row = rows.rows.front();
    number<LegTableError>(row.fields[0], row.where);
    codes.pu_code = code_of(number<LegTableError>(row.fields[1], row.where), row.where);
    codes.pd_code = code_of(number<LegTableError>(row.fields[2], row.where), row.where);
    return codes;
}

DriverCodes read_driver_codes(const std::string &path)
{
    return parse_driver_codes(read_text<LegTableError>(path), path);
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
