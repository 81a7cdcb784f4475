#include "devices.hpp"

#include "../common/text.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace tayra {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// a size in microns, as the netlists write it (5, 0.3, 5u or 5e-6)
double microns(const std::string &value, const std::string &line)
{
    std::string text = lower(value);
    if (!text.empty() && text.back() == 'u')
        text.pop_back();
    char *end = nullptr;
    double number = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !(number > 0))
        throw DeviceError("size '" + value + "' is not a number in: " + line);
    return number < 1e-3 ? number * 1e6 : number;
}

std::vector<std::string> logical_lines(std::istream &netlist)
{
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(netlist, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '*')
            continue;
        // an inline comment starts at a '$' or ';' after a blank
        for (std::size_t at = start; at < line.size(); ++at)
            if ((line[at] == '$' || line[at] == ';') && at > 0 && (line[at - 1] == ' ' || line[at - 1] == '\t')) {
                line.erase(at);
                break;
            }
        if (line[start] == '+' && !lines.empty())
            lines.back() += " " + line.substr(start + 1);
        else
            lines.push_back(line.substr(start));
    }
    return lines;
}

} // namespace

std::vector<Transistor> transistors(std::istream &netlist, const std::string &subcircuit)
{
    std::vector<Transistor> found;
    bool inside = false;
    bool seen = false;
    for (const std::string &line : logical_lines(netlist)) {
        std::vector<std::string> fields = words(lower(line));
        if (fields.empty())
            continue;
        if (fields[0] == ".subckt") {
            inside = fields.size() > 1 && fields[1] == lower(subcircuit);
            seen = seen || inside;
            continue;
        }
        if (fields[0] == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || (fields[0][0] != 'x' && fields[0][0] != 'm'))
            continue;

        // the model is the last word without '=', and the nodes lie between it and the name
        std::size_t model = fields.size();
        for (std::size_t index = 1; index < fields.size(); ++index)
            if (fields[index].find('=') == std::string::npos)
                model = index;
        if (model == fields.size() || model != 5)
            continue;
        if (fields[model].find("fet") == std::string::npos)
            continue;

        Transistor device{fields[0], fields[model], fields[1], fields[2], fields[3], fields[4], 0, 0};
        for (std::size_t index = model + 1; index < fields.size(); ++index) {
            std::size_t equals = fields[index].find('=');
            std::string key = fields[index].substr(0, equals);
            std::string value = fields[index].substr(equals + 1);
            if (key == "w")
                device.width_um = microns(value, line);
            else if (key == "l")
                device.length_um = microns(value, line);
        }
        if (device.width_um <= 0 || device.length_um <= 0)
            throw DeviceError("transistor without w and l: " + line);
        found.push_back(device);
    }
    if (!seen)
        throw DeviceError("no subcircuit " + subcircuit);
    return found;
}

std::vector<Transistor> find_pair_side(const std::vector<Transistor> &all, const std::string &gate,
                                       const std::string &first, const std::string &second)
{
    std::string g = lower(gate), a = lower(first), b = lower(second);
    std::vector<Transistor> found;
    for (const Transistor &device : all)
        if (device.gate == g && ((device.drain == a && device.source == b) || (device.drain == b && device.source == a)))
            found.push_back(device);
    return found;
}

int run(const std::vector<std::string> &arguments, std::ostream &out, std::ostream &err)
{
    if (arguments.size() != 5) {
        err << "usage: devfind NETLIST SUBCKT GATE NET NET\n";
        return 2;
    }
    std::ifstream netlist(arguments[0]);
    if (!netlist) {
        err << "devfind: cannot read " << arguments[0] << "\n";
        return 2;
    }
    try {
        std::vector<Transistor> found =
            find_pair_side(transistors(netlist, arguments[1]), arguments[2], arguments[3], arguments[4]);
        if (found.empty()) {
            err << "devfind: no transistor in " << arguments[1] << " with gate " << arguments[2] << " between "
                << arguments[3] << " and " << arguments[4] << "\n";
            return 1;
        }
        for (const Transistor &device : found)
            out << device.name << " " << device.model << " " << device.width_um << " " << device.length_um << "\n";
    } catch (const DeviceError &error) {
        err << "devfind: " << arguments[0] << ": " << error.what() << "\n";
        return 2;
    }
    return 0;
}

} // namespace tayra
