#include "../../tools/common/text.hpp"
#include "check.hpp"

#include <cstdlib>
#include <stdexcept>

using namespace tayra;

struct TextError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

TEST(numbers)
{
    check::near(number<TextError>("-2.5e-3", "t"), -2.5e-3, 1e-15, "signed exponent");
    check::near(number<TextError>("40", "t"), 40.0, 0, "whole");
    check::throws<TextError>([] { number<TextError>("", "t"); }, "empty field");
    check::throws<TextError>([] { number<TextError>("1.2x", "t"); }, "trailing junk");
    check::throws<TextError>([] { number<TextError>("x1", "t"); }, "leading junk");
    check::throws<TextError>([] { number<TextError>("nan", "t"); }, "nan");
    check::throws<TextError>([] { number<TextError>("inf", "t"); }, "infinity");
}

TEST(table_rows_and_columns)
{
    auto table = parse_text_table<TextError>(" code pu_cmp\n\n 3 1\n 4 0\n", "t");
    check::that(table.header.size() == 2 && table.rows.size() == 2, "two columns, blank line skipped");
    check::that(table.rows[1].fields[0] == "4" && table.rows[1].where == "t:4", "second row and its line");
    check::that(text_column<TextError>(table, "pu_cmp", "t") == 1, "named column");
    check::that(text_column<TextError>(table, "code", "t") == 0, "first column");
    check::throws<TextError>([&] { text_column<TextError>(table, "pd_cmp", "t"); }, "missing column");
}

TEST(garbled_tables_fail)
{
    check::throws<TextError>([] { parse_text_table<TextError>("", "t"); }, "empty text");
    check::throws<TextError>([] { parse_text_table<TextError>("  \n 1 2\n", "t"); }, "blank header");
    check::throws<TextError>([] { parse_text_table<TextError>(" a b\n 1\n", "t"); }, "short row");
    check::throws<TextError>([] { parse_text_table<TextError>(" a b\n 1 2 3\n", "t"); }, "long row");
    check::throws<TextError>([] { read_text<TextError>("tests/cases/no_such_file.dat"); }, "missing file");
}

TEST(folder_from_argument_or_environment)
{
    char tool[] = "tool";
    char run[] = "run";
    char extra[] = "extra";
    char *one[] = {tool, run};
    char *two[] = {tool, run, extra};
    char *none[] = {tool};
    std::string folder;
    check::that(folder_argument(2, one, folder) && folder == "run", "argument");
    check::that(!folder_argument(3, two, folder), "two arguments refused");
    unsetenv("SIGNOFF_DIR");
    check::that(!folder_argument(1, none, folder), "neither");
    setenv("SIGNOFF_DIR", "signoff_run", 1);
    check::that(folder_argument(1, none, folder) && folder == "signoff_run", "environment");
}

int main() { return check::run_all(); }
