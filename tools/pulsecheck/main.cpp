#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "pulse.hpp"

int main(int argc, char **argv)
{
    const char *folder = std::getenv("SIGNOFF_DIR");
    std::vector<std::string> args(argv + 1, argv + argc);
    return pulsecheck::run(args, folder ? folder : "", std::cout, std::cerr);
}
