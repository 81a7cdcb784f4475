#include "wave.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace tayra {

Waves Waves::read(const std::string &path)
{
    return parse(read_text<WaveError>(path), path);
}

Waves Waves::parse(const std::string &text, const std::string &origin)
{
    Waves waves;
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line))
        throw WaveError(origin + ": empty");

    std::istringstream header(line);
    std::string name;
    while (header >> name)
        waves.names_.push_back(name);
    if (waves.names_.size() < 2 || waves.names_[0] != "time")
        throw WaveError(origin + ": header does not start with time and a vector");
    for (std::size_t i = 0; i < waves.names_.size(); ++i) {
        if (!waves.index_.emplace(waves.names_[i], i).second)
            throw WaveError(origin + ": vector " + waves.names_[i] + " appears twice");
    }
    waves.columns_.assign(waves.names_.size(), {});

    std::size_t line_number = 1;
    while (std::getline(lines, line)) {
        ++line_number;
        if (blank(line))
            continue;
        std::istringstream row(line);
        for (std::size_t i = 0; i < waves.names_.size(); ++i) {
            std::string field;
            if (!(row >> field))
                throw WaveError(origin + ":" + std::to_string(line_number) + ": short row");
            waves.columns_[i].push_back(number<WaveError>(field, origin + ":" + std::to_string(line_number)));
        }
        std::string extra;
        if (row >> extra)
            throw WaveError(origin + ":" + std::to_string(line_number) + ": long row");
    }

    const auto &t = waves.columns_[0];
    if (t.size() < 2)
        throw WaveError(origin + ": fewer than two rows");
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (!(t[i] >= t[i - 1]))
            throw WaveError(origin + ": time goes backwards at row " + std::to_string(i + 2));
    }
    return waves;
}

const std::vector<double> &Waves::column(const std::string &name) const
{
    auto found = index_.find(name);
    if (found == index_.end())
        throw WaveError("no vector " + name);
    return columns_[found->second];
}

double Waves::at(const std::string &name, double t) const
{
    return interpolate(time(), column(name), t);
}

double interpolate(const std::vector<double> &t, const std::vector<double> &v, double at)
{
    if (t.empty() || t.size() != v.size())
        throw WaveError("interpolate: empty or unequal vectors");
    if (at <= t.front())
        return v.front();
    if (at >= t.back())
        return v.back();
    auto upper = std::upper_bound(t.begin(), t.end(), at);
    std::size_t j = upper - t.begin();
    std::size_t i = j - 1;
    double span = t[j] - t[i];
    if (span <= 0)
        return v[j];
    return v[i] + (v[j] - v[i]) * (at - t[i]) / span;
}

}
