// ==============================================================================
// waveform.hpp
// Reader and resampler for ngspice wrdata tables
// ==============================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace lufrel {

// Column 0 is the scale (time). Names are matched without regard to case,
// because ngspice writes vector names in lower case.
struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

// Throws std::runtime_error on an unreadable file, a non-numeric field, a
// ragged row or a time column that does not increase.
Waveform read_wrdata(const std::string& path);

// Linear interpolation onto start + n * step, n = 0 .. count-1.
std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             double start, double step, std::size_t count);

}  // namespace lufrel
