#include "zqtable.hpp"

#include <algorithm>
#include <cmath>

#include "../common/text.hpp"

namespace tayra {

namespace {

int whole(const std::string &field, const std::string &where)
{
    double value = number<ZqTableError>(field, where);
    double rounded = std::round(value);
    if (std::fabs(value - rounded) > 1e-6)
        throw ZqTableError(where + ": '" + field + "' is not a whole number");
    return static_cast<int>(rounded);
}

int code_of(const std::string &field, const std::string &where)
{
    int code = whole(field, where);
    if (code < 0 || code >= zq_codes)
        throw ZqTableError(where + ": code out of range");
    return code;
}

int decision_of(const std::string &field, const std::string &where)
{
    int decision = whole(field, where);
    if (decision != 0 && decision != 1)
        throw ZqTableError(where + ": decision is neither 0 nor 1");
    return decision;
}

void check_length(const std::vector<int> &cmp)
{
    if (cmp.size() != static_cast<std::size_t>(zq_codes))
        throw ZqTableError("decisions do not cover 64 codes");
    for (int decision : cmp) {
        if (decision != 0 && decision != 1)
            throw ZqTableError("decision is neither 0 nor 1");
    }
}

}

ZqTable parse_zq_table(const std::string &text, const std::string &origin)
{
    auto rows = parse_text_table<ZqTableError>(text, origin);
    std::size_t code_column = text_column<ZqTableError>(rows, "code", origin);
    std::size_t pu_column = text_column<ZqTableError>(rows, "pu_cmp", origin);
    std::size_t pd_column = text_column<ZqTableError>(rows, "pd_cmp", origin);
    std::size_t open_column = text_column<ZqTableError>(rows, "pu_open_cmp", origin);

    ZqTable table;
    table.pu_cmp.assign(zq_codes, 0);
    table.pd_cmp.assign(zq_codes, 0);
    table.pu_open_cmp.assign(zq_codes, 0);
    std::vector<bool> seen(zq_codes, false);
    for (const auto &row : rows.rows) {
        int code = code_of(row.fields[code_column], row.where);
        if (seen[code])
            throw ZqTableError(row.where + ": code " + std::to_string(code) + " appears twice");
        seen[code] = true;
        table.pu_cmp[code] = decision_of(row.fields[pu_column], row.where);
        table.pd_cmp[code] = decision_of(row.fields[pd_column], row.where);
        table.pu_open_cmp[code] = decision_of(row.fields[open_column], row.where);
    }
    if (std::find(seen.begin(), seen.end(), false) != seen.end())
        throw ZqTableError(origin + ": not every code from 0 to 63 is present");
    return table;
}

ZqTable read_zq_table(const std::string &path)
{
    return parse_zq_table(read_text<ZqTableError>(path), path);
}

ZqCodes parse_zq_codes(const std::string &text, const std::string &origin)
{
    auto rows = parse_text_table<ZqTableError>(text, origin);
    std::size_t pu_column = text_column<ZqTableError>(rows, "pu_code", origin);
    std::size_t pd_column = text_column<ZqTableError>(rows, "pd_code", origin);
    if (rows.rows.size() != 1)
        throw ZqTableError(origin + ": expected exactly one row");

    ZqCodes codes;
    const auto &row = rows.rows.front();
    codes.pu_code = whole(row.fields[pu_column], row.where);
    codes.pd_code = whole(row.fields[pd_column], row.where);
    if (codes.pu_code < -1 || codes.pu_code >= zq_codes || codes.pd_code < -1 || codes.pd_code >= zq_codes)
        throw ZqTableError(row.where + ": code out of range");
    return codes;
}

ZqCodes read_zq_codes(const std::string &path)
{
    return parse_zq_codes(read_text<ZqTableError>(path), path);
}

int pick_pull_up(const std::vector<int> &cmp)
{
    check_length(cmp);
    for (int code = 1; code < zq_codes; ++code) {
        if (cmp[code - 1] == 1 && cmp[code] == 0)
            return code;
    }
    return -1;
}

int pick_pull_down(const std::vector<int> &cmp)
{
    check_length(cmp);
    for (int code = 0; code + 1 < zq_codes; ++code) {
        if (cmp[code] == 1 && cmp[code + 1] == 0)
            return code;
    }
    return -1;
}

int sign_changes(const std::vector<int> &cmp)
{
    check_length(cmp);
    int changes = 0;
    for (int code = 1; code < zq_codes; ++code) {
        if (cmp[code] != cmp[code - 1])
            ++changes;
    }
    return changes;
}

}
