#pragma once

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace tayra {

std::vector<std::string> words(const std::string &line);
bool blank(const std::string &line);

// a field that is not a whole finite number, sign and exponent allowed, is refused
bool to_number(const std::string &field, double &value);

// the run folder from the one argument, or else from SIGNOFF_DIR when there is none
bool folder_argument(int argc, char **argv, std::string &folder);

// each tool reports bad input with its own error type
template <class Error>
std::string read_text(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("cannot open " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

template <class Error>
double number(const std::string &field, const std::string &where)
{
    double value = 0;
    if (!to_number(field, value))
        throw Error(where + ": bad number '" + field + "'");
    return value;
}

struct TextRow {
    std::string where;
    std::vector<std::string> fields;
};

// a header line of column names, then rows of as many fields; blank lines are skipped
struct TextTable {
    std::vector<std::string> header;
    std::vector<TextRow> rows;
};

template <class Error>
TextTable parse_text_table(const std::string &text, const std::string &origin)
{
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line) || blank(line))
        throw Error(origin + ": empty");

    TextTable table;
    table.header = words(line);
    std::size_t number_of_line = 1;
    while (std::getline(lines, line)) {
        ++number_of_line;
        if (blank(line))
            continue;
        TextRow row{origin + ":" + std::to_string(number_of_line), words(line)};
        if (row.fields.size() != table.header.size())
            throw Error(row.where + ": expected " + std::to_string(table.header.size()) + " columns");
        table.rows.push_back(row);
    }
    return table;
}

// index of a named column
template <class Error>
std::size_t text_column(const TextTable &table, const std::string &name, const std::string &origin)
{
    for (std::size_t index = 0; index < table.header.size(); ++index) {
        if (table.header[index] == name)
            return index;
    }
    throw Error(origin + ": no column " + name);
}

}
