#include "lanemeas.hpp"

#include "../common/text.hpp"
#include "../common/wave.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace tayra {

namespace {

const char *usage_text = R"(usage: lanemeas --waves FILE --bits FILE --ui SECONDS --vdd VOLTS
                --pad VEC --vref VEC --q-even VEC --q-odd VEC --clk-even VEC --clk-odd VEC
                --slicer-p VEC --slicer-n VEC --aperture SECONDS [options]

Reads a lane record written by ngspice wrdata (with wr_singlescale and wr_vecnames)
and the bits sent, and prints one figure a line on stdout. Any input that cannot be
measured exits with status 1 and prints no figure. VEC is a vector name as it
appears in the header of the record, for example v(pad_b) or i(v_vddq_a).

required
  --waves FILE         lane record
  --bits FILE          bits sent, one character 0 or 1 each, whitespace ignored
  --ui SECONDS         unit interval, for example 625e-12
  --vdd VOLTS          corner supply, whose half is the clock and slicer threshold
  --pad VEC            far pad
  --vref VEC           receiver reference
  --strobe-vref VEC    strobe receiver reference
  --q-even VEC         even slicer output
  --q-odd VEC          odd slicer output
  --clk-even VEC       even slicer clock
  --clk-odd VEC        odd slicer clock
  --slicer-p VEC       slicer data input, positive side
  --slicer-n VEC       slicer data input, negative side
  --aperture SECONDS   time after its clock crosses VDD/2 at which a slicer takes
                       its data, positive when later (aperture_ps of the path
                       deck at the same corner)

options
  --skip N             sent bits left out of the compare and the eye (default 0)
  --lag-max N          largest lag searched in bits, at most 63 because PRBS7
                       repeats every 127 bits (default 63)
  --min-bits N         fewest bits the compare and the eye accept (default 1)
  --start SECONDS      edges before this time are ignored (default record start)
  --energy SPEC        NAME:CURRENT:WEIGHT or NAME:CURRENT:WEIGHT:VOLTAGE, one supply
                       source each, repeatable. CURRENT is i(source), WEIGHT its share
                       in the total and VOLTAGE the supply vector (default the vdd value).
  --help               this text
)";

// an idle supply can return a little charge coupled in from the pad, so only a clearly
// negative energy is taken for a current with the wrong sign
const double energy_floor_pj = -0.01;

// the ladders' supplies are static, so their taps move by far less than this after a true operating point
const double reference_drift_limit = 10e-3;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Supply {
    std::string name;
    std::string current;
    double weight = 1;
    std::string voltage;
};

struct Options {
    std::map<std::string, std::string> values;
    std::vector<Supply> supplies;
    bool help = false;
};

const char *required[] = {"waves", "bits", "ui", "vdd", "pad", "vref", "strobe-vref", "q-even", "q-odd",
                          "clk-even", "clk-odd", "slicer-p", "slicer-n", "aperture"};
const char *optional[] = {"skip", "lag-max", "min-bits", "start"};

double parse_number(const std::string &text, const std::string &what)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw UsageError(what + " is not a number: '" + text + "'");
    return value;
}

long parse_count(const std::string &text, const std::string &what)
{
    double value = parse_number(text, what);
    if (value < 0 || value != std::floor(value) || value > 1e9)
        throw UsageError(what + " must be a whole number not below zero: '" + text + "'");
    return static_cast<long>(value);
}

Supply parse_supply(const std::string &spec)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(spec);
    while (std::getline(in, field, ':'))
        fields.push_back(field);
    if (!spec.empty() && spec.back() == ':')
        fields.push_back("");
    if (fields.size() != 3 && fields.size() != 4)
        throw UsageError("--energy wants NAME:CURRENT:WEIGHT[:VOLTAGE], not '" + spec + "'");

    Supply supply;
    supply.name = fields[0];
    supply.current = fields[1];
    supply.weight = parse_number(fields[2], "--energy weight");
    if (fields.size() == 4)
        supply.voltage = fields[3];

    if (supply.name.empty())
        throw UsageError("--energy name is empty in '" + spec + "'");
    for (char c : supply.name) {
        if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
            throw UsageError("--energy name may hold only a-z, 0-9 and underscores: '" + supply.name + "'");
    }
    if (supply.current.empty() || (fields.size() == 4 && supply.voltage.empty()))
        throw UsageError("--energy vector name is empty in '" + spec + "'");
    if (supply.weight < 0)
        throw UsageError("--energy weight is negative in '" + spec + "'");
    return supply;
}

Options parse_options(const std::vector<std::string> &args)
{
    Options options;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string &arg = args[i];
        if (arg == "--help" || arg == "-h") {
            options.help = true;
            continue;
        }
        if (arg.rfind("--", 0) != 0)
            throw UsageError("unexpected argument '" + arg + "'");
        std::string key = arg.substr(2);
        bool known = key == "energy";
        for (const char *name : required)
            known = known || key == name;
        for (const char *name : optional)
            known = known || key == name;
        if (!known)
            throw UsageError("unknown option " + arg);
        if (i + 1 >= args.size())
            throw UsageError(arg + " wants a value");
        const std::string &value = args[++i];
        if (key == "energy") {
            options.supplies.push_back(parse_supply(value));
            continue;
        }
        if (!options.values.emplace(key, value).second)
            throw UsageError(arg + " given twice");
    }
    if (options.help)
        return options;

    for (const char *name : required) {
        if (!options.values.count(name))
            throw UsageError(std::string("--") + name + " is required");
    }
    for (std::size_t i = 0; i < options.supplies.size(); ++i) {
        for (std::size_t j = 0; j < i; ++j) {
            if (options.supplies[i].name == options.supplies[j].name)
                throw UsageError("--energy name " + options.supplies[i].name + " given twice");
        }
    }
    return options;
}

std::string format(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

struct Figures {
    std::vector<std::pair<std::string, std::string>> lines;

    void add(const std::string &name, double value)
    {
        if (!std::isfinite(value))
            throw MeasureError(name + " is not finite");
        lines.emplace_back(name, format(value));
    }

    void add_count(const std::string &name, long value) { lines.emplace_back(name, std::to_string(value)); }
};

Figures measure(const Options &options, std::ostream &err)
{
    const auto &values = options.values;
    auto value_or = [&](const char *key, const std::string &fallback) {
        auto found = values.find(key);
        return found == values.end() ? fallback : found->second;
    };

    double ui = parse_number(values.at("ui"), "--ui");
    double vdd = parse_number(values.at("vdd"), "--vdd");
    double aperture = parse_number(values.at("aperture"), "--aperture");
    std::size_t skip = parse_count(value_or("skip", "0"), "--skip");
    long lag_max = parse_count(value_or("lag-max", "63"), "--lag-max");
    std::size_t min_bits = parse_count(value_or("min-bits", "1"), "--min-bits");
    double start = values.count("start") ? parse_number(values.at("start"), "--start")
                                         : -std::numeric_limits<double>::infinity();
    if (!(ui > 0) || !(vdd > 0))
        throw UsageError("--ui and --vdd must be positive");
    if (!(std::fabs(aperture) < ui))
        throw UsageError("--aperture must lie within one UI of the clock edge");
    if (lag_max > 63)
        throw UsageError("--lag-max is at most 63, because PRBS7 repeats every 127 bits");
    if (min_bits < 1)
        throw UsageError("--min-bits is at least 1");

    // inputs
    auto sent = parse_bits(read_text<MeasureError>(values.at("bits")), values.at("bits"));
    auto waves = Waves::read(values.at("waves"));
    const auto &time = waves.time();
    const auto &pad = waves.column(values.at("pad"));
    const auto &vref = waves.column(values.at("vref"));
    const auto &strobe_vref = waves.column(values.at("strobe-vref"));
    const auto &q_even = waves.column(values.at("q-even"));
    const auto &q_odd = waves.column(values.at("q-odd"));
    const auto &clk_even = waves.column(values.at("clk-even"));
    const auto &clk_odd = waves.column(values.at("clk-odd"));
    const auto &slicer_p = waves.column(values.at("slicer-p"));
    const auto &slicer_n = waves.column(values.at("slicer-n"));
    std::vector<const std::vector<double> *> currents;
    std::vector<const std::vector<double> *> voltages;
    for (const auto &supply : options.supplies) {
        currents.push_back(&waves.column(supply.current));
        voltages.push_back(supply.voltage.empty() ? nullptr : &waves.column(supply.voltage));
    }
    double begin = std::max(start, time.front());
    if (!(begin < time.back()))
        throw MeasureError("--start lies at or after the end of the record");

    Figures figures;

    // references, averaged over a nanosecond at each end of the record
    double drift = reference_drift(time, vref, 1e-9);
    double strobe_drift = reference_drift(time, strobe_vref, 1e-9);
    double worst_drift = std::fabs(drift) > std::fabs(strobe_drift) ? drift : strobe_drift;
    if (std::fabs(worst_drift) > reference_drift_limit)
        throw MeasureError("a reference moved by " + std::to_string(worst_drift * 1e3) +
                           " mV over the record, so the transient started from a false operating point");
    figures.add("reference_drift_mv", worst_drift * 1e3);

    // bit compare
    auto even = decisions(time, clk_even, q_even, 0, vdd, ui, start);
    auto odd = decisions(time, clk_odd, q_odd, 1, vdd, ui, start);
    auto compare = compare_bits(even, odd, sent, skip, static_cast<int>(lag_max), min_bits);
    const auto &alignment = compare.alignment;
    figures.add_count("prbs_errors", alignment.errors);
    figures.add_count("prbs_bits", alignment.bits);
    figures.add_count("prbs_lag", alignment.lag);
    err << "lanemeas: " << even.size() << " even and " << odd.size() << " odd decisions, "
        << alignment.bits << " bits compared at lag " << alignment.lag << " with "
        << alignment.errors << " errors\n";

    // far-pad eye
    double vref_level = mean_over(time, vref, begin, time.back());
    auto eye = far_pad_eye(time, pad, vref_level, sent, ui, skip, static_cast<int>(lag_max),
                           min_bits, start);
    figures.add("eye_height_mv", eye.height * 1e3);
    figures.add("eye_width_ui", eye.width() / ui);
    figures.add("eye_centre_ps", eye.centre * 1e12);
    figures.add("eye_low_mv", eye.low * 1e3);
    figures.add("eye_high_mv", eye.high * 1e3);
    figures.add("eye_vref_mv", vref_level * 1e3);
    figures.add_count("eye_bits", eye.bits);
    err << "lanemeas: pad bit phase " << eye.phase * 1e12 << " ps, eye lag " << eye.lag << "\n";

    // sampling offset
    double delay = data_delay(time, pad, vref_level, slicer_p, slicer_n, ui, start);
    auto offset = sample_offset(compare.compared, delay, aperture, eye, ui);
    figures.add("data_delay_ps", delay * 1e12);
    figures.add("sample_aperture_ps", aperture * 1e12);
    figures.add("sample_offset_even_ui", offset.even);
    figures.add("sample_offset_odd_ui", offset.odd);
    figures.add("sample_offset_ui", offset.worst);
    figures.add("sample_margin_ui", offset.margin);

    // strobe duty
    auto duty_even = strobe_duty(time, clk_even, vdd, ui, start);
    auto duty_odd = strobe_duty(time, clk_odd, vdd, ui, start);
    figures.add("strobe_duty_even_ui", duty_even.error_ui);
    figures.add("strobe_duty_odd_ui", duty_odd.error_ui);
    figures.add("strobe_duty_error_ui", std::max(duty_even.error_ui, duty_odd.error_ui));

    // energy over the compared clock edges
    if (!options.supplies.empty()) {
        double from = compare.compared.front().time;
        double to = compare.compared.back().time;
        if (!(to > from))
            throw MeasureError("energy: the compared clock edges span no time");
        double total = 0;
        for (std::size_t i = 0; i < options.supplies.size(); ++i) {
            const auto &supply = options.supplies[i];
            double picojoules = 1e12 * energy_per_bit(time, *currents[i], voltages[i], vdd, from, to, ui);
            if (picojoules < energy_floor_pj)
                throw MeasureError("energy of " + supply.name + " is " + format(picojoules)
                                   + " pJ per bit, so its current has the wrong sign");
            figures.add("energy_" + supply.name + "_pj_per_bit", picojoules);
            total += supply.weight * picojoules;
        }
        figures.add("energy_pj_per_bit", total);
    }
    return figures;
}

}

std::vector<int> parse_bits(const std::string &text, const std::string &origin)
{
    std::vector<int> bits;
    for (std::size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (c == '0' || c == '1')
            bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw MeasureError(origin + ": character " + std::to_string(i + 1) + " is not 0 or 1");
    }
    if (bits.empty())
        throw MeasureError(origin + ": no bits");
    return bits;
}

int run_lanemeas(const std::vector<std::string> &args, std::ostream &out, std::ostream &err)
{
    Options options;
    try {
        options = parse_options(args);
    } catch (const UsageError &error) {
        err << "lanemeas: " << error.what() << "\n" << "lanemeas: see lanemeas --help\n";
        return 2;
    }
    if (options.help) {
        out << usage_text;
        return 0;
    }

    // every figure is held back until all have been measured
    Figures figures;
    try {
        figures = measure(options, err);
    } catch (const UsageError &error) {
        err << "lanemeas: " << error.what() << "\n";
        return 2;
    } catch (const std::exception &error) {
        err << "lanemeas: " << error.what() << "\n";
        return 1;
    }
    for (const auto &line : figures.lines)
        out << line.first << " = " << line.second << "\n";
    return 0;
}

}
