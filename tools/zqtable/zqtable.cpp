#include "zqtable.hpp"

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
        throw ZqTableError("cannot open " + path);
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

bool blank(const std::string &line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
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
        throw ZqTableError(where + ": bad number '" + field + "'");
    return value;
}

int whole(const std::string &field, const std::string &where)
{
    double value = number(field, where);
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

std::size_t column(const std::vector<std::string> &header, const std::string &name, const std::string &origin)
{
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end())
        throw ZqTableError(origin + ": no column " + name);
    return static_cast<std::size_t>(found - header.begin());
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
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line) || blank(line))
        throw ZqTableError(origin + ": empty");
    auto header = words(line);
    std::size_t code_column = column(header, "code", origin);
    std::size_t pu_column = column(header, "pu_cmp", origin);
    std::size_t pd_column = column(header, "pd_cmp", origin);
    std::size_t open_column = column(header, "pu_open_cmp", origin);

    ZqTable table;
    table.pu_cmp.assign(zq_codes, 0);
    table.pd_cmp.assign(zq_codes, 0);
    table.pu_open_cmp.assign(zq_codes, 0);
    std::vector<bool> seen(zq_codes, false);
    std::size_t number_of_line = 1;
    while (std::getline(lines, line)) {
        ++number_of_line;
        if (blank(line))
            continue;
        std::string where = origin + ":" + std::to_string(number_of_line);
        auto fields = words(line);
        if (fields.size() != header.size())
            throw ZqTableError(where + ": expected " + std::to_string(header.size()) + " columns");
        int code = code_of(fields[code_column], where);
        if (seen[code])
            throw ZqTableError(where + ": code " + std::to_string(code) + " appears twice");
        seen[code] = true;
        table.pu_cmp[code] = decision_of(fields[pu_column], where);
        table.pd_cmp[code] = decision_of(fields[pd_column], where);
        table.pu_open_cmp[code] = decision_of(fields[open_column], where);
    }
    if (std::find(seen.begin(), seen.end(), false) != seen.end())
        throw ZqTableError(origin + ": not every code from 0 to 63 is present");
    return table;
}

ZqTable read_zq_table(const std::string &path)
{
    return parse_zq_table(read_text(path), path);
}

ZqCodes parse_zq_codes(const std::string &text, const std::string &origin)
{
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line) || blank(line))
        throw ZqTableError(origin + ": empty");
    auto header = words(line);
    std::size_t pu_column = column(header, "pu_code", origin);
    std::size_t pd_column = column(header, "pd_code", origin);

    ZqCodes codes;
    int rows = 0;
    std::size_t number_of_line = 1;
    while (std::getline(lines, line)) {
        ++number_of_line;
        if (blank(line))
            continue;
        std::string where = origin + ":" + std::to_string(number_of_line);
        auto fields = words(line);
        if (fields.size() != header.size())
            throw ZqTableError(where + ": expected " + std::to_string(header.size()) + " columns");
        codes.pu_code = whole(fields[pu_column], where);
        codes.pd_code = whole(fields[pd_column], where);
        if (codes.pu_code < -1 || codes.pu_code >= zq_codes || codes.pd_code < -1 || codes.pd_code >= zq_codes)
            throw ZqTableError(where + ": code out of range");
        ++rows;
    }
    if (rows != 1)
        throw ZqTableError(origin + ": expected exactly one row");
    return codes;
}

ZqCodes read_zq_codes(const std::string &path)
{
    return parse_zq_codes(read_text(path), path);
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
