#include "text.hpp"

#include <cstdlib>

namespace tayra {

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

bool folder_argument(int argc, char **argv, std::string &folder)
{
    if (argc == 2) {
        folder = argv[1];
        return true;
    }
    const char *run = std::getenv("SIGNOFF_DIR");
    if (argc == 1 && run) {
        folder = run;
        return true;
    }
    return false;
}

bool to_number(const std::string &field, double &value)
{
    std::size_t used = 0;
    try {
        value = std::stod(field, &used);
    } catch (const std::exception &) {
        return false;
    }
    return used != 0 && used == field.size() && std::isfinite(value);
}

}
