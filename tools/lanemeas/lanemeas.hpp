#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace tayra {

// prints figures on out and diagnostics on err, and returns the exit status
int run_lanemeas(const std::vector<std::string> &args, std::ostream &out, std::ostream &err);

std::vector<int> parse_bits(const std::string &text, const std::string &origin);

}
