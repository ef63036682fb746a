// ==============================================================================
// waveform.cpp
// Reader and resampler for ngspice wrdata tables
// ==============================================================================
#include "lufrel/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lufrel {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return char(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream fields(line);
    std::vector<std::string> tokens;
    std::string token;
    while (fields >> token)
        tokens.push_back(token);
    return tokens;
}

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end         = nullptr;
    errno             = 0;
    value             = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
    const std::string wanted = lower(name);
    for (std::size_t i = 1; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            return columns[i];

    std::string known;
    for (std::size_t i = 1; i < names.size(); ++i)
        known += (i > 1 ? " " : "") + names[i];
    throw std::runtime_error("column " + name + " is not in the waveform (columns: " + known + ")");
}

Waveform read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open waveform file " + path);

    Waveform wave;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;
        const std::string where = path + " line " + std::to_string(line_number);

        // header of names
        if (wave.names.empty()) {
            double probe = 0.0;
            if (parse_number(tokens.front(), probe))
                throw std::runtime_error(where + ": expected a header of column names (set wr_vecnames)");
            if (tokens.size() < 2)
                throw std::runtime_error(where + ": header names no data column");
            wave.names = tokens;
            wave.columns.assign(tokens.size(), {});
            continue;
        }

        if (tokens.size() != wave.names.size())
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) + " fields, header has " +
                                     std::to_string(wave.names.size()));
        std::vector<double> row(tokens.size());
        for (std::size_t i = 0; i < tokens.size(); ++i)
            if (!parse_number(tokens[i], row[i]))
                throw std::runtime_error(where + ": field '" + tokens[i] + "' is not a finite number");

        // ngspice writes a breakpoint twice, so a repeated time keeps the later row
        auto& time = wave.columns.front();
        if (!time.empty() && row.front() < time.back())
            throw std::runtime_error(where + ": time " + tokens.front() + " goes back");
        const bool repeated = !time.empty() && row.front() == time.back();
        for (std::size_t i = 0; i < row.size(); ++i) {
            if (repeated)
                wave.columns[i].back() = row[i];
            else
                wave.columns[i].push_back(row[i]);
        }
    }
    if (in.bad())
        throw std::runtime_error("cannot read waveform file " + path);
    if (wave.names.empty())
        throw std::runtime_error("waveform file " + path + " is empty");
    if (wave.columns.front().size() < 2)
        throw std::runtime_error("waveform file " + path + " holds fewer than two time points");
    return wave;
}

std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             double start, double step, std::size_t count) {
    if (time.size() != value.size() || time.size() < 2)
        throw std::invalid_argument("resample needs matching time and value records of two points or more");
    if (!(step > 0.0))
        throw std::invalid_argument("resample step must be positive");
    const double stop = start + double(count - 1) * step;
    if (count > 0 && (start < time.front() || stop > time.back()))
        throw std::out_of_range("resample span lies outside the waveform");

    std::vector<double> out(count);
    std::size_t segment = 0;
    for (std::size_t n = 0; n < count; ++n) {
        const double t = start + double(n) * step;
        while (segment + 2 < time.size() && time[segment + 1] < t)
            ++segment;
        const double t0 = time[segment], t1 = time[segment + 1];
        const double fraction = std::clamp((t - t0) / (t1 - t0), 0.0, 1.0);
        out[n] = value[segment] + fraction * (value[segment + 1] - value[segment]);
    }
    return out;
}

}  // namespace lufrel
