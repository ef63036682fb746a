// ==============================================================================
// ami_jitter.cpp
// Transmitter jitter from the serializer's crossing offsets
// ==============================================================================

#include "lufrel/ami_jitter.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lufrel::ami {

namespace {

const char* const polarities[2] = {"q", "qb"};

std::string crossing_name(int window, int polarity, bool rising, bool late) {
    return "crossing_w" + std::to_string(window) + "_" + polarities[polarity] + (rising ? "_rise" : "_fall") +
           (late ? "_late_ps" : "_early_ps");
}

// Middle of the earliest and the latest crossing of one window, polarity and
// edge
double middle(const SerializerRun& run, int window, int polarity, bool rising) {
    return (run.crossings.at(crossing_name(window, polarity, rising, false)) +
            run.crossings.at(crossing_name(window, polarity, rising, true))) / 2;
}

}  // namespace

SerializerRun read_serializer(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    SerializerRun run;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (line.rfind("# Run:", 0) == 0) {
            const auto first = line.find_first_not_of(' ', 6);
            if (first == std::string::npos)
                throw std::runtime_error(where + "an empty Run line");
            run.runs.push_back(line.substr(first));
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string name, equals, value, extra;
        if (!(words >> name >> equals >> value) || equals != "=" || (words >> extra))
            throw std::runtime_error(where + "expected NAME = VALUE, got '" + line + "'");
        if (name.rfind("crossing_", 0) != 0)
            continue;
        char* end = nullptr;
        errno = 0;
        const double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno != 0 || !std::isfinite(parsed))
            throw std::runtime_error(where + name + " = '" + value + "' is not a number");
        if (!run.crossings.emplace(name, parsed).second)
            throw std::runtime_error(where + name + " given twice");
    }
    if (run.runs.empty())
        throw std::runtime_error(path + ": no '# Run:' line names the run");
    for (int window = 0; window < 4; ++window)
        for (int polarity = 0; polarity < 2; ++polarity)
            for (int rising = 0; rising < 2; ++rising)
                for (int late = 0; late < 2; ++late) {
                    const std::string name = crossing_name(window, polarity, rising, late);
                    if (!run.crossings.count(name))
                        throw std::runtime_error(path + ": no " + name);
                }
    for (int window = 0; window < 4; ++window)
        for (int polarity = 0; polarity < 2; ++polarity)
            for (int rising = 0; rising < 2; ++rising)
                if (run.crossings.at(crossing_name(window, polarity, rising, true)) <
                    run.crossings.at(crossing_name(window, polarity, rising, false)))
                    throw std::runtime_error(path + ": " + crossing_name(window, polarity, rising, true) +
                                             " comes before its early crossing");
    return run;
}

Jitter jitter_of(const SerializerRun& run) {
    Jitter jitter;
    double rise_sum = 0, fall_sum = 0;
    for (int window = 0; window < 4; ++window) {
        jitter.rising_ps[window]  = (middle(run, window, 0, true) + middle(run, window, 1, false)) / 2;
        jitter.falling_ps[window] = (middle(run, window, 0, false) + middle(run, window, 1, true)) / 2;
        jitter.window_ps[window]  = (jitter.rising_ps[window] + jitter.falling_ps[window]) / 2;
        rise_sum += jitter.rising_ps[window];
        fall_sum += jitter.falling_ps[window];
    }
    jitter.rise_minus_fall_ps = (rise_sum - fall_sum) / 4;
    const auto [low, high]    = std::minmax_element(jitter.window_ps.begin(), jitter.window_ps.end());
    jitter.window_spread_ps   = *high - *low;
    jitter.dcd_seconds        = std::fabs(jitter.rise_minus_fall_ps) / 2 * 1e-12;
    jitter.dj_seconds         = jitter.window_spread_ps / 2 * 1e-12;
    return jitter;
}

}  // namespace lufrel::ami
