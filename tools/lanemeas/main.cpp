#include "lanemeas.hpp"

#include <iostream>

int main(int argc, char **argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return tayra::run_lanemeas(args, std::cout, std::cerr);
}
