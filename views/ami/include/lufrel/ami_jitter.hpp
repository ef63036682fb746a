// ==============================================================================
// ami_jitter.hpp
// Transmitter jitter from the serializer's crossing offsets
// ==============================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace lufrel::ami {

// The crossing_* figures of one bench serializer run, with the comment lines
// of its file that begin "# Run:"
struct SerializerRun {
    std::vector<std::string>      runs;
    std::map<std::string, double> crossings;  // ps
};

// Reads NAME = VALUE lines; other figures are ignored and '#' lines are
// comments. Throws std::runtime_error with the file and line on a garbled or
// repeated line, a missing crossing or a file with no "# Run:" line.
SerializerRun read_serializer(const std::string& path);

// Each window, polarity (true or complement) and edge takes the middle of its
// earliest and latest crossing over every tap stream and symbol. A rising
// data edge is the mean of a rising true output and a falling complement, and
// a falling one the reverse.
struct Jitter {
    std::array<double, 4> rising_ps{};
    std::array<double, 4> falling_ps{};
    std::array<double, 4> window_ps{};  // mean of rising and falling
    double rise_minus_fall_ps = 0;      // mean over the windows
    double window_spread_ps   = 0;      // largest window less smallest
    double dcd_seconds        = 0;      // half of |rise_minus_fall_ps|, as +- amplitude
    double dj_seconds         = 0;      // half of window_spread_ps, as +- amplitude
};

Jitter jitter_of(const SerializerRun& run);

}  // namespace lufrel::ami
