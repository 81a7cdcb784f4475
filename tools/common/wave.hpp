#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tayra {

struct WaveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
class Waves {
public:
    static Waves read(const std::string &path);
    static Waves parse(const std::string &text, const std::string &origin);

    const std::vector<double> &time() const { return columns_.at(0); }
    const std::vector<double> &column(const std::string &name) const;
    bool has(const std::string &name) const { return index_.count(name) != 0; }
    const std::vector<std::string> &names() const { return names_; }

    // linear interpolation, clamped to the end points
    double at(const std::string &name, double t) const;

private:
    std::vector<std::string> names_;
    std::map<std::string, std::size_t> index_;
    std::vector<std::vector<double>> columns_;
};

double interpolate(const std::vector<double> &t, const std::vector<double> &v, double at);

}
