#include "taps.hpp"

#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

int main(int argc, char **argv)
{
    tayra::Arguments arguments;
    try {
        arguments = tayra::parse_arguments(std::vector<std::string>(argv + 1, argv + argc), std::getenv("SIGNOFF_DIR"));
    } catch (const tayra::TapError &error) {
        std::cerr << "vrefsteps: " << error.what() << "\n";
        return 2;
    }

    return tayra::report_file(arguments.table, std::cout, std::cerr, arguments.nearest);
}
