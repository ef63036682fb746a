// ==============================================================================
// channel_check.hpp
// Channel pulse response against an inverse FFT of S21
// ==============================================================================
#pragma once

#include <complex>
#include <iosfwd>
#include <string>
#include <vector>

namespace channel {

// ------------------------------------------------------------------------------
// Input tables
// ------------------------------------------------------------------------------

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

Table read_wrdata(const std::string& path);

struct Spectrum {
    std::vector<double> frequency;
    std::vector<std::complex<double>> s21;
};

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

Spectrum read_spectrum(const std::string& path, const std::string& real_name,
                       const std::string& imag_name);
Waveform read_waveform(const std::string& path, const std::string& name);

// ------------------------------------------------------------------------------
// Stimulus and responses
// ------------------------------------------------------------------------------

// Trapezoid as a SPICE PULSE source makes it. The amplitude is the
// differential source voltage behind the 100 Ohm port, the width is taken at
// half height and the edges are full linear ramps.
struct Pulse {
    double amplitude = 1.0;
    double width = 83.33e-12;
    double edge = 10e-12;
    double delay = 100e-12;

    std::complex<double> spectrum(double frequency) const;
};

struct Grid {
    double step = 1e-12;
    std::size_t points = 1u << 15;
};

std::vector<double> pulse_from_s21(const Spectrum& spectrum, const Pulse& pulse,
                                   const Grid& grid);

double loss_db(const Spectrum& spectrum, double frequency);

struct Comparison {
    double error_pct = 0.0;
    double peak = 0.0;
    double peak_time = 0.0;
};

Comparison compare(const Waveform& simulated, const std::vector<double>& reference,
                   double step, double window);

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace channel
